#!/usr/bin/env python3
# Places and routes tm_seq in the stock OpenROAD flow on ihp-sg13g2, then times the routed block at the
# slow and fast Liberty corners. Run from the project root; results go to $SIGNOFF_DIR or build/flow.

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^(setup|hold)_slack_(slow|fast)_ns = (-?\d+(?:\.\d+)?)$", re.M)


def fail(message, log=None):
    print(f"flow: {message}", file=sys.stderr)
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{Path(command[0]).name} failed ({result.returncode}), see {log}", log)


def main():
    root = Path.cwd()
    flow_dir = root / "flow"
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set, so there is no OpenROAD flow to run")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow").resolve()
    if not (root / "rtl" / "tm_seq.sv").is_file():
        fail("start from the project root (rtl/tm_seq.sv not found)")
    if work == flow_home or flow_home in work.parents:
        fail(f"the work folder {work} lies inside {flow_home}")

    # Fresh work folder
    for name in ("logs", "objects", "reports", "results", "home", "runtime"):
        shutil.rmtree(work / name, ignore_errors=True)
    (work / "home").mkdir(parents=True)
    (work / "runtime").mkdir(mode=0o700)

    # KLayout and the GUI write under HOME and XDG_RUNTIME_DIR, so both point into the work folder.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(FLOW_HOME=str(flow_home), HOME=str(work / "home"), XDG_RUNTIME_DIR=str(work / "runtime"))

    # Stock flow
    run(["make", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={flow_dir / 'config.mk'}", f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2"],
        work / "flow.log", work, env)

    results = work / "results" / "ihp-sg13g2" / "tm_seq" / "base"
    route_metrics = work / "logs" / "ihp-sg13g2" / "tm_seq" / "base" / "5_2_route.json"
    for path in (results / "6_final.odb", results / "6_final.spef", route_metrics):
        if not path.is_file():
            fail(f"{path} is missing")

    # Routing and antenna violations
    try:
        metrics = json.loads(route_metrics.read_text())
        violations = (int(metrics["detailedroute__route__drc_errors"])
                      + int(metrics["detailedroute__antenna__violating__nets"]))
    except (ValueError, KeyError, TypeError) as error:
        fail(f"cannot read the violation counts in {route_metrics}: {error!r}")

    # Timing, one corner a session
    figures = {}
    for corner, liberty in CORNERS.items():
        env_corner = dict(env, STA_CORNER=corner, STA_LIBERTY=str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / liberty),
                          STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
                          STA_SDC=str(flow_dir / "tm_seq.sdc"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(flow_dir / "sta.tcl")],
            log, work, env_corner)
        found = {f"{kind}_slack_{at}_ns": float(value) for kind, at, value in FIGURE.findall(log.read_text())}
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            if name not in found:
                fail(f"no {name} in {log}", log)
            figures[name] = found[name]

    print(f"violations = {violations}")
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print("source: flow")


if __name__ == "__main__":
    main()
