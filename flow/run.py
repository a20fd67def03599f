#!/usr/bin/env python3
"""Sequencer through the OpenROAD-flow-scripts flow on sky130hd, with its routed DRC count and timing at two corners."""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"

FLOW_LIMIT_S = 900
STA_LIMIT_S = 120
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def run(command, log, limit, env=None):
    """Run a command into a log file, in its own process group so that a time-out ends all of it."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT, env=env, start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {limit} s, see {log.relative_to(ROOT)}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log.relative_to(ROOT)}")


def make_command(*targets):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2", *targets]


def flow_variables(*names):
    done = subprocess.run(make_command(*(f"print-{name}" for name in names)), capture_output=True, text=True, cwd=ROOT)
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", done.stdout))
    if done.returncode != 0 or any(not found.get(name, "").strip() for name in names):
        raise FlowError(f"could not read {', '.join(names)} from the flow's configuration")
    return {name: found[name].strip() for name in names}


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def one(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        raise FlowError(f"no {what} in the report")
    return match[1]


# Routing DRC
def drc_violations(folders):
    report = read(Path(folders["REPORTS_DIR"]) / "5_route_drc.rpt")
    listed = len(re.findall(r"(?m)^violation type:", report))
    metrics = json.loads(read(Path(folders["LOG_DIR"]) / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the detailed router's metrics hold no DRC count")
    counted = metrics["detailedroute__route__drc_errors"]
    if counted != listed:
        raise FlowError(f"the DRC report lists {listed} violations and the router's metrics say {counted}")
    return str(listed)


# Timing at one corner
def corner_slacks(corner, liberty, folders):
    results = Path(folders["RESULTS_DIR"])
    for name in ("6_final.v", "6_final.spef"):
        read(results / name)
    if not Path(liberty).is_file():
        raise FlowError(f"the {corner} Liberty {liberty} is missing")
    log = WORK / f"sta_{corner}.log"
    env = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_NETLIST=str(results / "6_final.v"), FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(SDC), FLOW_CORNER=corner)
    run(["sta", "-no_splash", "-exit", str(STA_SCRIPT)], log, STA_LIMIT_S, env)
    text = read(log)
    if one(r"^corner (\S+)$", text, "corner line") != corner:
        raise FlowError(f"{log.name} is not the {corner} corner's")
    if (missing := one(r"^loaded nets without parasitics (\d+)$", text, "annotation count")) != "0":
        raise FlowError(f"{missing} loaded nets have no parasitics at the {corner} corner, see {log.relative_to(ROOT)}")
    if (warnings := one(r"^constraint warnings (\d+)$", text, "constraint check")) != "0":
        raise FlowError(f"check_setup gave {warnings} warnings at the {corner} corner, see {log.relative_to(ROOT)}")
    setup = one(rf"^worst slack max ({NUMBER})$", text, f"worst setup slack at the {corner} corner")
    hold = one(rf"^worst slack min ({NUMBER})$", text, f"worst hold slack at the {corner} corner")
    return setup, hold


# Die and cells
def summary(folders):
    definition = read(Path(folders["RESULTS_DIR"]) / "6_final.def")
    units = float(one(r"^UNITS DISTANCE MICRONS (\d+) ;", definition, "DEF units"))
    corners = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", definition, re.M)
    if not corners:
        raise FlowError("no die area in the final DEF")
    x0, y0, x1, y1 = (int(value) / units for value in corners.groups())
    usage = read(Path(folders["LOG_DIR"]) / "6_report.log")
    count = {kind: int(one(rf"^\s+{kind}\s+(\d+)\s", usage, f"{kind.lower()} count")) for kind in ("Total", "Fill cell", "Tap cell")}
    return x1 - x0, y1 - y0, count["Total"] - count["Fill cell"] - count["Tap cell"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="time the routed design already in build/flow instead of running the flow")
    options = parser.parse_args()
    start = time.monotonic()
    try:
        if not options.reuse:
            shutil.rmtree(WORK, ignore_errors=True)
            WORK.mkdir(parents=True)
            run(make_command("finish"), WORK / "flow.log", FLOW_LIMIT_S)
        folders = flow_variables("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
        read(Path(folders["LOG_DIR"]) / "6_report.log")
        violations = drc_violations(folders)
        slow = corner_slacks("slow", folders["SLOW_LIB_FILES"], folders)
        fast = corner_slacks("fast", folders["FAST_LIB_FILES"], folders)
        width, height, cells = summary(folders)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_slow_ns = {slow[0]}")
    print(f"hold_slack_slow_ns = {slow[1]}")
    print(f"setup_slack_fast_ns = {fast[0]}")
    print(f"hold_slack_fast_ns = {fast[1]}")
    print(f"drc_violations = {violations}")
    print(f"die {width:g} um by {height:g} um, {cells} cells without fill and taps, "
          f"slow {Path(folders['SLOW_LIB_FILES']).stem}, fast {Path(folders['FAST_LIB_FILES']).stem}, "
          f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
