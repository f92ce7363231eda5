#!/usr/bin/env python3
"""Logic flow bench: both sides through the stock OpenROAD flow for ASAP7"""

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import log, print_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "asap7"
SIDES = ("mem_phy", "host_phy")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TAG = "flow"

# The host side is the larger, and its detailed routing sets the bench's time, so it gets the most
# threads. CI runs the flow beside about twenty ngspice runs, where a thread gets an equal share of
# a core, so the time-out leaves room for the host's 34 minutes on an idle machine to double.
CORES = {"host_phy": 4, "mem_phy": 2}
TIMEOUT_MIN = 80

# A slack beyond twice the longest clock period (2 ns) is taken for a unit slip
SLACK_LIMIT_NS = 4.0
UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}

# Metrics of the final stage that the figures and the cross-checks read
METRICS = {
    "setup_ws": "finish__timing__setup__ws",
    "hold_ws": "finish__timing__hold__ws",
    "cells": "finish__design__instance__count__stdcell",
    "area": "finish__design__instance__area__stdcell",
    "utilisation": "finish__design__instance__utilization__stdcell",
}
DRC_METRIC = "detailedroute__route__drc_errors"

SLACK_LINE = re.compile(r"(?P<corner>\S+) (?P<clock>\S+) (?P<check>setup|hold) (?P<value>\S+)")


class FlowError(RuntimeError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: not finite: {text!r}")
    return value


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# Report reading

def read_corner_slack(path, corners=CORNERS):
    """Worst slack in ns of each clock, corner and check from the final stage's corner report.

    Returns {(corner, clock, check): slack_ns}; a clock with no path to it in a check is left out.
    """
    text = _read_text(path)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("time_unit "):
        raise FlowError(f"{path}: no time_unit line at the top")
    unit = lines[0].split(maxsplit=1)[1]
    if unit not in UNITS_NS:
        raise FlowError(f"{path}: unknown time unit {unit!r}")
    scale = UNITS_NS[unit]

    # Read one line for every corner, clock and check
    slack = {}
    seen = set()
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"{where}: unparsed line {line!r}")
        key = (match["corner"], match["clock"], match["check"])
        if match["corner"] not in corners:
            raise FlowError(f"{where}: unknown corner {match['corner']!r}")
        if key in seen:
            raise FlowError(f"{where}: {' '.join(key)} given twice")
        seen.add(key)
        if match["value"] == "none":
            continue
        value = _number(match["value"], where) * scale
        if abs(value) > SLACK_LIMIT_NS:
            raise FlowError(f"{where}: slack of {value:g} ns is beyond {SLACK_LIMIT_NS} ns, "
                            f"so its unit ({unit}) is wrong")
        slack[key] = value

    # Require every check of every clock at every corner
    clocks = sorted({clock for _, clock, _ in seen})
    for corner in corners:
        for clock in clocks:
            for check in CHECKS:
                if (corner, clock, check) not in seen:
                    raise FlowError(f"{path}: no {check} line for {clock} at {corner}")
        for check in CHECKS:
            if not any(key[0] == corner and key[2] == check for key in slack):
                raise FlowError(f"{path}: no {check} path at {corner}")
    return slack


def read_metrics(path, keys):
    """Named metrics from a flow JSON file, each required and finite."""
    text = _read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    values = {}
    for name, key in keys.items():
        if key not in data:
            raise FlowError(f"{path}: no metric {key}")
        values[name] = _number(str(data[key]), f"{path} {key}")
    return values


def read_drc_report(path):
    """Violations listed in the detailed router's report (empty when clean)."""
    text = _read_text(path)
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def check_derate(path, early=0.95, late=1.05):
    """Raise unless the final constraints still carry the early and late derate."""
    text = _read_text(path)
    for kind, value in (("early", early), ("late", late)):
        found = re.findall(rf"^set_timing_derate -{kind} (\S+)\s*$", text, re.MULTILINE)
        if not found or any(abs(_number(item, path) - value) > 1e-6 for item in found):
            raise FlowError(f"{path}: no set_timing_derate -{kind} {value} on every delay")


def worst(slack, corner=None, check="setup", clock=None):
    values = [value for (c, k, ch), value in slack.items()
              if ch == check and (corner is None or c == corner) and (clock is None or k == clock)]
    if not values:
        raise FlowError(f"no {check} slack for {clock or 'any clock'} at {corner or 'any corner'}")
    return min(values)


def side_figures(side, reports, logs, corners=CORNERS):
    """Figures of one side from its final reports, cross-checked against the flow's metrics."""
    slack = read_corner_slack(Path(reports) / "6_corner_slack.rpt", corners)
    metrics = read_metrics(Path(logs) / "6_report.json", METRICS)
    route = read_metrics(Path(logs) / "5_2_route.json", {"violations": DRC_METRIC})
    listed = read_drc_report(Path(reports) / "5_route_drc.rpt")

    # Check the corner report against the flow's own worst slack in ps from the same session, which
    # agrees to the report's rounding
    for check in CHECKS:
        ours = worst(slack, check=check)
        theirs = metrics[f"{check}_ws"] * UNITS_NS["1ps"]
        if abs(ours - theirs) > 1e-5:
            raise FlowError(f"{side}: worst {check} slack {ours:.4f} ns in the corner report, "
                            f"{theirs:.4f} ns in the metrics")
    violations = int(route["violations"])
    if violations != route["violations"] or violations != listed:
        raise FlowError(f"{side}: {route['violations']:g} violations in the route metrics, "
                        f"{listed} in its report")

    figures = {}
    for corner in corners:
        for check in CHECKS:
            figures[f"{side}_{corner}_{check}_ns"] = worst(slack, corner, check)
    for (corner, clock, check), value in sorted(slack.items()):
        figures[f"{side}_{corner}_{clock}_{check}_ns"] = value
    figures[f"{side}_cells"] = int(metrics["cells"])
    figures[f"{side}_area_um2"] = metrics["area"]
    figures[f"{side}_utilisation_pct"] = 100 * metrics["utilisation"]
    figures[f"{side}_violations"] = violations
    return figures


def summary(sides, corners=CORNERS):
    """The rows' figures over both sides and both corners."""
    figures = {}
    for check in CHECKS:
        values = []
        for side, figures_of_side in sides.items():
            for corner in corners:
                name = f"{side}_{corner}_{check}_ns"
                if name not in figures_of_side:
                    raise FlowError(f"no figure {name} to summarise")
                values.append(figures_of_side[name])
        figures[f"{check}_slack_ns"] = min(values)
    figures["violations"] = sum(figures_of_side[f"{side}_violations"] for side, figures_of_side in sides.items())
    return figures


# Flow runs

def run_side(side, folder, cores, timeout_s, results):
    """One side through the whole flow; records exit code, CPU and wall seconds."""
    folder.mkdir(parents=True)
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / side / 'config.mk'}", f"WORK_HOME={folder}", f"NUM_CORES={cores}"]

    # Keep the settings, history and runtime files of Qt, KLayout and Yosys inside the run folder
    environment = dict(os.environ)
    for name in ("XDG_RUNTIME_DIR", "XDG_CONFIG_HOME", "XDG_CACHE_HOME", "XDG_DATA_HOME", "XDG_STATE_HOME",
                 "KLAYOUT_HOME"):
        environment[name] = str(folder / "home" / name.lower())
        Path(environment[name]).mkdir(parents=True, mode=0o700)
    log(TAG, f"{side}: flow with NUM_CORES={cores} in {folder}")
    start = time.time()
    timed_out = threading.Event()
    with open(folder / "flow.log", "w") as handle:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)

        # Stop the whole process group at the time-out
        def stop():
            timed_out.set()
            for sig in (signal.SIGTERM, signal.SIGKILL):
                try:
                    os.killpg(process.pid, sig)
                except ProcessLookupError:
                    return
                time.sleep(5)

        timer = threading.Timer(timeout_s, stop)
        timer.start()
        for line in process.stdout:
            handle.write(line)
            step = re.match(r"write_db \S+/(\d_\w+)\.odb", line)
            if step:
                log(TAG, f"{side}: {step[1]} after {time.time() - start:.0f} s")
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
    results[side] = {"code": os.waitstatus_to_exitcode(status), "cpu": usage.ru_utime + usage.ru_stime,
                     "wall": time.time() - start, "timed_out": timed_out.is_set()}
    log(TAG, f"{side}: exit {results[side]['code']} after {results[side]['wall']:.0f} s, "
        f"{results[side]['cpu']:.0f} CPU s")


def cores_of(side, argument):
    """Threads for a side from the argument, the environment or the default."""
    text = argument or os.environ.get(f"GURD_FLOW_{side.upper()}_CORES")
    if text is None:
        return CORES[side]
    if not text.isdigit() or int(text) < 1:
        raise FlowError(f"thread count for {side} is not a positive whole number: {text!r}")
    return int(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--host-cores", help="threads of the host side (or $GURD_FLOW_HOST_PHY_CORES)")
    parser.add_argument("--mem-cores", help="threads of the memory side (or $GURD_FLOW_MEM_PHY_CORES)")
    parser.add_argument("--timeout-min", type=float, default=TIMEOUT_MIN, help="time-out of each side")
    args = parser.parse_args()

    try:
        if not args.work:
            raise FlowError("no run folder: give --work or run under signoff")
        if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the path")
        cores = {"host_phy": cores_of("host_phy", args.host_cores),
                 "mem_phy": cores_of("mem_phy", args.mem_cores)}
        work = Path(args.work).resolve()

        # Start each side afresh, both at once
        folders = {side: work / side for side in SIDES}
        for folder in folders.values():
            if folder.exists():
                shutil.rmtree(folder)
        results = {}
        threads = [threading.Thread(target=run_side, args=(side, folders[side], cores[side],
                                                           args.timeout_min * 60, results))
                   for side in SIDES]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()

        # Check every run before reading any report
        for side in SIDES:
            result = results.get(side)
            if result is None:
                raise FlowError(f"{side}: the flow did not run")
            if result["timed_out"]:
                raise FlowError(f"{side}: the flow timed out after {args.timeout_min:g} minutes, "
                                f"see {folders[side] / 'flow.log'}")
            if result["code"] != 0:
                raise FlowError(f"{side}: the flow exited with {result['code']}, "
                                f"see {folders[side] / 'flow.log'}")

        # Read the final reports of each side
        sides = {}
        for side in SIDES:
            base = (PLATFORM, side, "base")
            check_derate(folders[side].joinpath("results", *base, "6_final.sdc"))
            sides[side] = side_figures(side, folders[side].joinpath("reports", *base),
                                       folders[side].joinpath("logs", *base))
        figures = summary(sides)
        figures["cpu_s"] = sum(results[side]["cpu"] for side in SIDES)
        figures["wall_s"] = max(results[side]["wall"] for side in SIDES)
        for side in SIDES:
            figures[f"{side}_cpu_s"] = results[side]["cpu"]
            figures[f"{side}_wall_s"] = results[side]["wall"]
            figures.update(sides[side])
    except FlowError as error:
        log(TAG, f"the bench failed: {error}")
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
