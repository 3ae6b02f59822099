"""Lock with and without the doubler, on transistors and in the loop model, from make compare-doubler."""

import sys
from pathlib import Path

from . import MeasureError, show

# folder, bench, label
RUNS = [("pll-1", "pll", "doubler, FASTLOCK high"), ("pll-0", "pll", "doubler, FASTLOCK low"),
        ("single-1", "pll_no_doubler", "no doubler, FASTLOCK high"),
        ("single-0", "pll_no_doubler", "no doubler, FASTLOCK low")]
MODEL = {"doubler, FASTLOCK high": "lock_ns", "doubler, FASTLOCK low": "lock_v1_ns",
         "no doubler, FASTLOCK high": "lock_no_doubler_fast_ns", "no doubler, FASTLOCK low": "lock_no_doubler_ns"}


def table(folder):
    folder = Path(folder)
    run, _ = show.run_of(folder / "model", "model")
    model = show.values_of(run)
    lines = ["| Loop | Lock, transistors | TIE p-p | v | Lock, model | Source of the transistor run |",
             "|---|---|---|---|---|---|"]
    for name, bench, label in RUNS:
        run, _ = show.run_of(folder / name, bench)
        values = show.values_of(run)
        try:
            cells = [values["lock_ns"], values["tie_pp_ps"], model[MODEL[label]]]
        except KeyError as missing:
            raise MeasureError(f"{run}: no figure {missing.args[0]}") from None
        # A run inside the band from its first edge prints no v.
        step = f"{values['lock_step_ps']:.1f} ps" if "lock_step_ps" in values else "unknown"
        lines.append(f"| {label} | {cells[0]:.0f} ns | {cells[1]:.1f} ps | {step} | {cells[2]:.0f} ns "
                     f"| {show.post.source(run)} |")
    return lines


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise MeasureError("usage: compare_doubler FOLDER")
        print("\n".join(table(sys.argv[1])))
    except MeasureError as error:
        print(f"compare_doubler: {error}", file=sys.stderr)
        sys.exit(1)
