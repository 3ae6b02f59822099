#!/usr/bin/env python3
"""Writes doc/lock_typ.png (VCTL and CLKOUT phase error while locking) from a pll bench raw file, with
the loop model's phase error beside it when the model bench's lock.edges is given.

Usage: python3 doc/plot_lock.py PLL_RAW PNG [MODEL_EDGES]   (a pll bench run with FASTLOCK high)
(for example build/signoff/thistle_lock/spec/pll/typ/pll.raw doc/lock_typ.png
build/signoff/thistle_lock/spec/model/typ/lock.edges)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import edges, model_bench, pll, raw  # noqa: E402


def main(raw_path, png_path, model_edges=None):
    data = raw.read(Path(raw_path))
    time = data.time
    ref = data.vector("ref")
    clkout = data.vector("clkout")
    vctl = data.vector("vctl")
    en_rise = edges.rising(time, data.vector("en"), name="en")[0]

    ref_edges = edges.rising(time, ref, hysteresis=edges.swing_hysteresis(ref), name="ref")
    out_edges = edges.rising(time, clkout, hysteresis=edges.swing_hysteresis(clkout), name="clkout")
    grid = pll.reference_grid(ref_edges)
    centre = pll.phase_centre(out_edges, grid, time[-1])
    error = pll.phase_error(out_edges, grid, centre)
    settled = error[out_edges >= time[-1] - pll.WINDOW].mean()
    lock = pll.figures(ref_edges, out_edges, en_rise, float(time[-1]))["lock_ns"] * 1e-9 + en_rise

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time * 1e6, vctl, linewidth=0.8)
    upper.set_ylabel("VCTL (V)")
    lower.plot(out_edges * 1e6, (error - settled) * 1e12, linewidth=0.8, label="transistors, core extracted")
    if model_edges:
        model_ref, model_out, singles = model_bench.read_edges(model_edges)
        model_grid = pll.reference_grid(model_ref)
        model_error = pll.phase_error(model_out, model_grid, pll.phase_centre(model_out, model_grid, singles["end"]))
        model_settled = model_error[model_out >= singles["end"] - pll.WINDOW].mean()
        shown = model_out <= time[-1]
        lower.plot(model_out[shown] * 1e6, (model_error[shown] - model_settled) * 1e12, linewidth=0.8,
                   linestyle="--", label="loop model")
        lower.legend(loc="lower right", fontsize="small")
    lower.axhspan(-150, 150, color="0.9")
    lower.set_ylim(-1000, 1000)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.axvline(lock * 1e6, color="0.4", linestyle="--", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    upper.set_title("pll bench, typical corner, FASTLOCK high, doubler, PFD and pump extracted", fontsize="medium")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(*sys.argv[1:4])
