#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "wincyc_seq"
CORNERS = ("slow", "fast")
CORES = 2

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^\S+\s+({NUMBER})$")
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%$")


class FlowError(Exception):
    pass


# report parsing

def parse_corner_report(text, corners=CORNERS):
    """Return {corner: {"setup": ns, "hold": ns, "power": W}} from corner_report.tcl's output."""
    found = {}
    corner = check = None
    for line in text.splitlines():
        line = line.strip()
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner, check = words[1], None
            if corner in found:
                raise FlowError(f"corner {corner} is reported twice")
            found[corner] = {}
            continue
        if corner is None or not line:
            continue
        if line in ("setup", "hold", "power"):
            check = line
            if check in found[corner]:
                raise FlowError(f"{check} is reported twice at corner {corner}")
            continue
        if check in ("setup", "hold"):
            if line.startswith("Group") or set(line) == {"-"}:
                continue
            match = SLACK_ROW.match(line)
            if not match:
                raise FlowError(f"unreadable {check} line at corner {corner}: {line!r}")
            slack = float(match.group(1))
            found[corner][check] = min(slack, found[corner].get(check, math.inf))
        elif check == "power" and line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if not match:
                raise FlowError(f"unreadable power line at corner {corner}: {line!r}")
            found[corner]["power"] = float(match.group(1))
        elif check is None or "error" in line.lower():
            raise FlowError(f"unexpected line at corner {corner}: {line!r}")

    for corner in corners:
        for check in ("setup", "hold", "power"):
            if check not in found.get(corner, {}):
                raise FlowError(f"no {check} figure for corner {corner}")
    return found


def read_metric(path, key, kind=float):
    """Return one number from a flow metrics file, checked for type."""
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"metrics file {path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise FlowError(f"metrics file {path} is not valid JSON") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is missing or not a number in {path}")
    if kind is int and value != int(value):
        raise FlowError(f"{key} is not a count in {path}: {value}")
    if not math.isfinite(value):
        raise FlowError(f"{key} is not finite in {path}")
    return kind(value)


def figures(corner_report, route_metrics, final_metrics):
    corners = parse_corner_report(corner_report)
    return {
        "setup_slack_ns": min(corners[name]["setup"] for name in CORNERS),
        "hold_slack_ns": min(corners[name]["hold"] for name in CORNERS),
        "route_violations": read_metric(route_metrics, "detailedroute__route__drc_errors", int),
        # an estimate at the flow's default switching activity, the higher of the two corners
        "power_uw": 1e6 * max(corners[name]["power"] for name in CORNERS),
        "cells": read_metric(final_metrics, "finish__design__instance__count", int),
    }


# flow run

def make(folder, *targets, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise FlowError("make is not installed") from None
    if status != 0:
        raise FlowError(f"{' '.join(targets)} stopped with status {status}, see {log}")


def run_flow(folder):
    # a stale run would leave make with nothing to do
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stage, ignore_errors=True)

    start = time.monotonic()
    make(folder, "finish", log=folder / "flow.log")
    make(folder, "run", f"RUN_SCRIPT={FLOW / 'corner_report.tcl'}",
         "RUN_LOG_NAME_STEM=corner_report", log=folder / "report.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
                     f"{CORES} cores\n")


def read_figures(folder):
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    try:
        corner_report = (logs / "corner_report.log").read_text()
    except FileNotFoundError:
        raise FlowError(f"{logs / 'corner_report.log'} is missing") from None
    return figures(corner_report, logs / "5_2_route.json", logs / "6_report.json")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Take the sequencer through the ORFS flow for ihp-sg13g2 and print its figures.")
    parser.add_argument("folder", help="run folder, which receives every output of the flow")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures of a finished run in the folder without running the flow")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder).resolve()
    try:
        if not arguments.reports_only:
            folder.mkdir(parents=True, exist_ok=True)
            run_flow(folder)
        results = read_figures(folder)
    except FlowError as error:
        sys.stderr.write(f"sequencer_flow: {error}\n")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
