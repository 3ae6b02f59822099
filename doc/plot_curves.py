#!/usr/bin/env python3
"""Writes doc/vco_corners.png (f(VCTL)) and doc/spo_vctl.png (static phase offset against VCTL) from the
tables that the model bench writes at each corner.

Usage: python3 doc/plot_curves.py MODEL_RUN_FOLDER... (each holds vco.table and pump.table; the corner
is the folder's name, as in build/signoff/thistle_lock/spec/model/typ)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

DOC = Path(__file__).resolve().parent


def offset_ps(volts, i_up, i_dn, q_zero):
    """Skew of DIV against REF2X at which a comparison leaves no net charge: DN must lead when the
    charge at zero skew is positive."""
    return np.where(q_zero > 0, -q_zero / i_dn, -q_zero / i_up) * 1e12


def main(folders):
    vco_figure, vco_axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    spo_figure, spo_axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for folder in map(Path, folders):
        corner = folder.name
        vco = np.loadtxt(folder / "vco.table", ndmin=2)
        vco_axis.plot(vco[:, 0], vco[:, 1] / 1e6, marker="o", markersize=3, label=corner)
        # Below 0.2 V the down source leaves saturation, and its offset of several hundred ps would
        # hide the working range, so the plot starts there.
        pump = np.loadtxt(folder / "pump.table", ndmin=2)
        pump = pump[pump[:, 0] >= 0.2]
        spo_axis.plot(pump[:, 0], offset_ps(*pump.T), marker="o", markersize=3, label=corner)

    vco_axis.axvspan(0.35, 0.75, color="0.93")
    vco_axis.axhline(100, color="0.5", linestyle=":", linewidth=0.8)
    vco_axis.axhline(150, color="0.5", linestyle=":", linewidth=0.8)
    vco_axis.set_xlabel("VCTL (V)")
    vco_axis.set_ylabel("CLKOUT frequency (MHz)")
    vco_axis.set_title("VCO, schematic, IBVCO from the extracted pump")
    spo_axis.axvspan(0.35, 0.75, color="0.93")
    spo_axis.set_xlabel("VCTL (V)")
    spo_axis.set_ylabel("static phase offset (ps)")
    spo_axis.set_title("doubler, PFD and pump extracted, VCTL held")
    for figure, axis, name in ((vco_figure, vco_axis, "vco_corners.png"), (spo_figure, spo_axis, "spo_vctl.png")):
        axis.grid(True, linewidth=0.3)
        axis.legend()
        figure.tight_layout()
        figure.savefig(DOC / name)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
