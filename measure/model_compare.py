"""Lock time of the loop model against the transistors', from two signoff sim folders."""

import csv
import sys
from pathlib import Path

from . import MeasureError


def figure(folder, row, corner):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            found = [line for line in csv.DictReader(handle) if line["row"] == row and line["where"] == corner]
    except (OSError, KeyError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} values of {row} at {corner}")
    try:
        return float(found[0]["value"])
    except ValueError:
        raise MeasureError(f"{path}: unreadable value {found[0]['value']!r}") from None


def run_source(folder, bench, corner):
    """The source line that the bench's post printed: extraction or schematic."""
    path = Path(folder) / "spec" / bench / corner / "post.log"
    try:
        found = [line.split(":", 1)[1].strip() for line in path.read_text().splitlines() if line.startswith("source:")]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} source lines")
    return found[0]


def main(arguments):
    if len(arguments) != 3:
        raise MeasureError("usage: model_compare MODEL_FOLDER PLL_FOLDER CORNER")
    model_folder, pll_folder, corner = arguments
    model = figure(model_folder, "model_lock_time_corners", corner)
    transistors = figure(pll_folder, "lock_time", corner)
    source = run_source(pll_folder, "pll", corner)
    print(f"lock time at {corner}: model {model:.1f} ns (source: model), "
          f"transistors {transistors:.1f} ns (source: {source})")
    print(f"model_lock_error_pct = {abs(model - transistors) / transistors * 100:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"model_compare: {error}", file=sys.stderr)
        sys.exit(1)
