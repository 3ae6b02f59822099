"""Shared parts of the bench post-processors."""

import os
import re
import sys
from pathlib import Path

from . import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def source(folder):
    """Which blocks of the run were simulated extracted and which on their schematics, from the
    cell headers of the run's cells.spice, for example "extraction (pfd, cp), schematic (vco)"."""
    try:
        cells = (Path(folder) / "cells.spice").read_text(errors="replace")
    except OSError:
        return "schematic"
    extracted, schematic = [], []
    for match in re.finditer(r"(?m)^\*\s*(\w+)(,\s*extracted\b.*)?$\n\.subckt\s+(\w+)", cells):
        (extracted if match.group(2) else schematic).append(match.group(3))
    parts = []
    if extracted:
        parts.append(f"extraction ({', '.join(extracted)})")
    if schematic or not extracted:
        parts.append(f"schematic ({', '.join(schematic)})" if schematic else "schematic")
    return ", ".join(parts)


def figure_line(name, value):
    """name = number, or "name: unknown" for a figure that the run cannot give (a NaN), which no
    row may then read as a number."""
    if value != value:
        return f"{name}: unknown"
    return f"{name} = {value:.6g}"


def report(values, folder):
    for name, value in values.items():
        print(figure_line(name, value))
    print(f"source: {source(folder)}")


def main(measure):
    """Run measure() and print its figures, or one line on stderr and exit 1."""
    try:
        folder = run_folder()
        report(measure(folder), folder)
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).stem or 'measure'}: {error}", file=sys.stderr)
        sys.exit(1)
