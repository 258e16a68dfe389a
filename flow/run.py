#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STA_SCRIPT = os.path.join(ROOT, "flow", "sta.tcl")
STAGE = os.path.join("sky130hd", "ec_logic", "base")
CORNERS = ("slow", "fast")
CORES = "2"


class FlowError(Exception):
    pass


def route_drc_count(text):
    """Violations in detailed routing's DRC report: three lines each, type, sources and box."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith("srcs:") or line.startswith("bbox =")):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def metric(text, key):
    try:
        value = json.loads(text)[key]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no {key} in the flow's metrics") from error
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{key} is {value!r}, not a count")
    return value


def timing_figures(text):
    """Worst setup and hold slack over the corners, and the electrical violations, from sta.tcl's output."""
    slack = {}
    electrical = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "timing":
            try:
                value = float(words[3])
            except ValueError as error:
                raise FlowError(f"slack not a number: {line!r}") from error
            # an unconstrained check gives a huge slack
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"no path timed: {line!r}")
            slack[(words[1], words[2])] = value
        elif len(words) == 3 and words[0] == "electrical":
            if not words[2].isdigit():
                raise FlowError(f"count not a number: {line!r}")
            electrical[words[1]] = int(words[2])
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slack]
    missing += [name for name in ("max_slew", "max_capacitance") if name not in electrical]
    if missing:
        raise FlowError("timing report lacks " + ", ".join(missing))
    setup = min(slack[(corner, "setup")] for corner in CORNERS)
    hold = min(slack[(corner, "hold")] for corner in CORNERS)
    return setup, hold, sum(electrical.values())


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}") from error


def make(log_name, *arguments):
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={BUILD}", f"NUM_CORES={CORES}", *arguments]
    # yosys-abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    log_path = os.path.join(BUILD, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=BUILD, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stdout.write("".join(read(log_path).splitlines(keepends=True)[-30:]))
        raise FlowError(f"make {' '.join(arguments)} failed, log in {log_path}")
    return read(log_path)


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(BUILD, ignore_errors=True)
    os.makedirs(BUILD)

    start = time.monotonic()
    make("flow.log", "finish")
    print(f"flow: {time.monotonic() - start:.0f} s wall clock on {CORES} cores")
    sta_output = make("sta.log", "run", f"RUN_SCRIPT={STA_SCRIPT}", "RUN_LOG_NAME_STEM=7_sta")

    reports = os.path.join(BUILD, "reports", STAGE)
    logs = os.path.join(BUILD, "logs", STAGE)
    route_metrics = read(os.path.join(logs, "5_2_route.json"))
    drc = route_drc_count(read(os.path.join(reports, "5_route_drc.rpt")))
    if drc != metric(route_metrics, "detailedroute__route__drc_errors"):
        raise FlowError("the DRC report and the route metrics disagree")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    setup, hold, electrical = timing_figures(sta_output)

    final_metrics = read(os.path.join(logs, "6_report.json"))
    cells = metric(final_metrics, "finish__design__instance__count__stdcell")
    taps = metric(final_metrics, "finish__design__instance__count__class:tap_cell")
    print(f"cells: {cells - taps} standard cells and {taps} taps, without fill")
    print(f"counted: {drc} routing DRC, {antenna} antenna nets, {electrical} slew and capacitance")

    # signoff prefixes the bench's name (flow.violations and so on)
    print(f"violations = {drc + antenna + electrical}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
