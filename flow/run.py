#!/usr/bin/env python3
# Places and routes thistle_logic in the stock ORFS flow on ihp-sg13g2, then times it at the slow and fast
# Liberty corners. Run from the project root; everything goes to $SIGNOFF_DIR or build/flow.

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN = "thistle_logic"
PLATFORM = "ihp-sg13g2"
THREADS = "2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^(setup|hold)_slack_(slow|fast)_ns = (-?\d+\.\d+)$", re.MULTILINE)


def fail(message, log=None):
    print(f"flow: {message}", file=sys.stderr)
    if log is not None and log.is_file():
        print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{Path(command[0]).name} exited with {result.returncode}, see {log}", log)


def route_violations(metrics_path):
    try:
        metrics = json.loads(metrics_path.read_text())
        counts = [int(metrics[key]) for key in ("detailedroute__route__drc_errors",
                                                "detailedroute__antenna__violating__nets")]
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"cannot read the violation counts in {metrics_path}: {error!r}")
    if min(counts) < 0:
        fail(f"{metrics_path} holds no violation count")
    return sum(counts)


def main():
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    if work == flow_home or flow_home in work.parents:
        fail(f"the work folder {work} lies inside {flow_home}")

    # Fresh work folder
    # make would take an earlier run's results as up to date.
    for name in ("logs", "objects", "reports", "results", "home", "runtime"):
        shutil.rmtree(work / name, ignore_errors=True)
    (work / "home").mkdir(parents=True)
    (work / "runtime").mkdir(mode=0o700)

    # KLayout and the GUI write under HOME and XDG_RUNTIME_DIR, so both point into the work folder.
    # A calling make's flags are dropped, because they would reach the flow's own make.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(HOME=str(work / "home"), XDG_RUNTIME_DIR=str(work / "runtime"))

    # Stock flow
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work}", "FLOW_VARIANT=base", f"NUM_CORES={THREADS}", "finish"],
        work / "flow.log", work, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            fail(f"{path} is missing")

    violations = route_violations(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")

    # Timing, one corner a session
    figures = {}
    for corner, liberty in LIBERTY.items():
        corner_env = dict(env, STA_CORNER=corner,
                          STA_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                          STA_ODB=str(odb), STA_SPEF=str(spef), STA_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit",
             str(FLOW_DIR / "sta.tcl")], log, work, corner_env)
        found = {f"{kind}_slack_{at}_ns": value for kind, at, value in FIGURE.findall(log.read_text())}
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            if name not in found:
                fail(f"no {name} in {log}", log)
            figures[name] = float(found[name])

    print(f"violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("source: flow")


if __name__ == "__main__":
    main()
