#!/usr/bin/env python3
# Sequencer through the OpenROAD flow
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "corner_slacks.tcl"
STAGES = Path("sky130hd", "tfs_sequencer", "base")
CORNERS = ("slow", "fast")
AGREEMENT_NS = 0.02

# final violation counts, each (metrics file, key)
VIOLATIONS = {
    "route_drc_errors": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna_nets": ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    "placement_violations": ("5_3_fillcell.json", "design__violations"),
    "max_slew_violations": ("6_report.json", "finish__timing__drv__max_slew"),
    "max_cap_violations": ("6_report.json", "finish__timing__drv__max_cap"),
    "max_fanout_violations": ("6_report.json", "finish__timing__drv__max_fanout"),
}

# the flow's own figures, each (metrics file, key)
FLOW_FIGURES = {
    "cells": ("6_report.json", "finish__design__instance__count__stdcell"),
    "die_area_um2": ("6_report.json", "finish__design__die__area"),
    "setup_ws_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_ws_ns": ("6_report.json", "finish__timing__hold__ws"),
}

SLACK_LINE = re.compile(r"^slack (\S+) (setup|hold) (\S+)\s*$")


def metric(log_dir, name, key):
    """One number from the flow's metrics file NAME in LOG_DIR."""
    path = Path(log_dir, name)
    if not path.exists():
        raise SystemExit(f"no metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"{path} is not JSON: {error}")
    if key not in metrics:
        raise SystemExit(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SystemExit(f"{path}: {key} is {value!r}, not a number")
    return value


def violations(log_dir):
    """Each final violation count of the flow, all whole and not negative."""
    counts = {}
    for figure, (name, key) in VIOLATIONS.items():
        value = metric(log_dir, name, key)
        if value < 0 or value != int(value):
            raise SystemExit(f"{name}: {key} is {value}, not a count")
        counts[figure] = int(value)
    return counts


def flow_figures(log_dir):
    return {figure: metric(log_dir, name, key) for figure, (name, key) in FLOW_FIGURES.items()}


def corner_slacks(text):
    """Worst setup and hold slack in ns at each corner, from the slack script's output in seconds."""
    if "constraints complete" not in text.splitlines():
        raise SystemExit("the constraints leave ports or endpoints untimed, or were not checked")
    slacks = {}
    for line in text.splitlines():
        found = SLACK_LINE.match(line)
        if not found:
            continue
        corner, check, value = found.groups()
        if corner not in CORNERS:
            raise SystemExit(f"slack at an unknown corner: {line}")
        try:
            seconds = float(value)
        except ValueError:
            raise SystemExit(f"unreadable slack: {line}")
        # Take a slack beyond a millisecond as nothing timed, because OpenSTA reports 1e30 then.
        if not math.isfinite(seconds) or abs(seconds) > 1e-3:
            raise SystemExit(f"no timed path: {line}")
        if (corner, check) in slacks:
            raise SystemExit(f"slack given twice: {line}")
        slacks[corner, check] = seconds * 1e9
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise SystemExit(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """The worst slack of CHECK over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: slacks[name, check])
    return slacks[corner, check], corner


def check_agreement(slacks, figures):
    """Fail when the flow's own worst slack and the corner script's disagree."""
    for check in ("setup", "hold"):
        ours, _ = worst(slacks, check)
        theirs = figures[f"{check}_ws_ns"]
        if abs(ours - theirs) > AGREEMENT_NS:
            raise SystemExit(f"worst {check} slack {ours:.4f} ns here but {theirs:.4f} ns in the flow's metrics")


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set")
    # Drop the caller's make flags, because a make target above would hand its job server to the flow.
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def make(work, arguments, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", *arguments]
    with open(log, "w") as stream:
        run = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=flow_environment())
    if run.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        print("\n".join(tail))
        raise SystemExit(f"make {' '.join(arguments) or 'all'} failed with code {run.returncode}, log in {log}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("usage: flow_bench.py FOLDER (or set SIGNOFF_DIR)")
    folder = Path(folder).resolve()
    work = folder / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # route the sequencer
    print(f"running the OpenROAD flow in {work}", flush=True)
    start = time.monotonic()
    make(work, [], folder / "flow.log")
    print(f"flow finished in {time.monotonic() - start:.0f} s", flush=True)
    if not (work / "results" / STAGES / "6_final.odb").exists():
        raise SystemExit("the flow wrote no 6_final.odb")

    # time both corners on the final block
    print("timing the final block at the slow and fast corners", flush=True)
    make(work, ["run", f"RUN_SCRIPT={SLACK_SCRIPT}", "RUN_LOG_NAME_STEM=corner_slacks"], folder / "slacks.log")
    slacks = corner_slacks((folder / "slacks.log").read_text())

    # read the flow's metrics
    log_dir = work / "logs" / STAGES
    print(f"reading metrics in {log_dir}", flush=True)
    counts = violations(log_dir)
    figures = flow_figures(log_dir)
    check_agreement(slacks, figures)

    # print figures
    for figure, count in counts.items():
        print(f"{figure} = {count}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"cells = {int(figures['cells'])}")
    print(f"die_area_um2 = {figures['die_area_um2']:.1f}")
    print(f"violations = {sum(counts.values())}")
    for check in ("setup", "hold"):
        value, corner = worst(slacks, check)
        print(f"worst {check} at the {corner} corner")
        print(f"{check}_slack_ns = {value:.4f}")


if __name__ == "__main__":
    main()
