#!/usr/bin/env python3
"""Builds and runs the tm_seq benches in Icarus, from the project root, and prints their figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

MODEL = ["model/vco.sv", "model/div2.sv"]
RTL = ["rtl/tm_seq.sv"]

# top module, sources, figures its log must carry
BENCHES = [
    ("tm_seq_tb", MODEL + RTL + ["tb/tm_seq_tb.sv"], ["failures", "checks"]),
    ("tm_seq_reset_tb", RTL + ["tb/tm_seq_reset_tb.sv"], ["unknown_outputs"]),
]

TIMEOUT_S = 600
FIGURE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def run(command, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran longer than {TIMEOUT_S} s")
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode} ({log})\n{tail}")
    return result.stdout


def figures(text, names, log):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice in {log}")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} = {value} in {log} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{log} has no {', '.join(missing)}")
    return found


def main():
    root = Path.cwd()
    if not (root / "rtl" / "tm_seq.sv").is_file():
        raise BenchError("rtl/tm_seq.sv not found; start in the project root")
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    results = {}
    for top, sources, names in BENCHES:
        image = work / f"{top}.vvp"
        build = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources],
                    work / f"{top}.build.log")
        text = run(["vvp", "-n", str(image)], work / f"{top}.log")
        results.update(figures(text, names, work / f"{top}.log"))

        # Warnings, failed checks and unknown outputs go to stderr, to keep stdout to the figures.
        for line in build.splitlines() + text.splitlines():
            if not FIGURE.match(line.strip()) and "$finish called" not in line:
                print(f"{top}: {line}", file=sys.stderr)

    if results["checks"] == 0:
        raise BenchError("tm_seq_tb made no checks")
    if results["failures"] > results["checks"]:
        raise BenchError("tm_seq_tb counts more failures than checks")

    print(f"failures = {results['failures']}")
    print(f"unknown_outputs = {results['unknown_outputs']}")
    print("source: rtl")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
