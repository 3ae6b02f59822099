#!/usr/bin/env python3
"""Builds and runs the logic benches in Icarus, from the project root, and prints their figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

MODEL = ["model/vco.sv", "model/div2.sv"]
RTL = ["rtl/tm_seq.sv", "rtl/fast_lock.sv", "rtl/thistle_logic.sv"]

# top module, sources, figures its log must carry
BENCHES = [
    ("tm_seq_tb", MODEL + RTL + ["tb/tm_seq_tb.sv"], ["failures", "checks"]),
    ("fast_lock_tb", MODEL + RTL + ["tb/fast_lock_tb.sv"], ["failures", "checks"]),
    ("thistle_logic_reset_tb", RTL + ["tb/thistle_logic_reset_tb.sv"], ["unknown_outputs"]),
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
    missing = [source for source in RTL if not (root / source).is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found; start in the project root")
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Failures and checks add up over the self-checking benches.
    totals = {"failures": 0, "checks": 0, "unknown_outputs": 0}
    for top, sources, names in BENCHES:
        image = work / f"{top}.vvp"
        build = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources],
                    work / f"{top}.build.log")
        text = run(["vvp", "-n", str(image)], work / f"{top}.log")
        found = figures(text, names, work / f"{top}.log")

        # Warnings, failed checks and unknown outputs go to stderr, to keep stdout to the figures.
        for line in build.splitlines() + text.splitlines():
            if not FIGURE.match(line.strip()) and "$finish called" not in line:
                print(f"{top}: {line}", file=sys.stderr)

        if "checks" in found:
            if found["checks"] == 0:
                raise BenchError(f"{top} made no checks")
            if found["failures"] > found["checks"]:
                raise BenchError(f"{top} counts more failures than checks")
        for name, value in found.items():
            totals[name] += value

    print(f"failures = {totals['failures']}")
    print(f"checks = {totals['checks']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    print("source: rtl")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
