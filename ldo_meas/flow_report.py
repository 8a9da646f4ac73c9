"""Slack and routing figures of the sequencer's OpenROAD run.

flow/run.sh times the routed design one corner at a time with flow/sta.tcl, which
writes one report for each corner:

    corner slow sg13g2_stdcell_slow_1p08V_125C.lib
    (report_units)
    (report_checks -format full -digits 4, one path for each path group)
    worst slack max 98.8667
    (check_setup, silent when every endpoint is constrained)

The routing figure comes from the flow's own detailed-route results, the metrics
file 5_2_route.json and the violation list 5_route_drc.rpt, which must agree.

Figures:

    setup_slack_ns    worst setup and recovery slack at the slow corner
    hold_slack_ns     worst hold and removal slack at the fast corner
    route_violations  violations left after detailed route
"""

import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ldo_meas import MeasurementError, run_cli

ROUTE_METRICS = Path("logs/ihp-sg13g2/ldo_seq/base/5_2_route.json")
ROUTE_REPORT = Path("reports/ihp-sg13g2/ldo_seq/base/5_route_drc.rpt")
CORNERS = {"slow": "max", "fast": "min"}
DIGITS = 1e-4

NUMBER = r"(-?\d+(?:\.\d+)?)"
SUMMARY = re.compile(NUMBER + r"\s+data (required|arrival) time$")
SLACK = re.compile(NUMBER + r"\s+slack \((MET|VIOLATED)\)$")
WORST = re.compile(r"worst slack (max|min) " + NUMBER + "$")


@dataclass
class Figures:
    setup_slack_ns: float
    hold_slack_ns: float
    route_violations: int


# TIMING

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None


def summary_times(block):
    """Required and arrival times between the last two rules of a path, above its slack."""
    rules = [index for index, line in enumerate(block) if line.startswith("-----")]
    if len(rules) < 2 or rules[-1] != len(block) - 1:
        return None
    times = {}
    for line in block[rules[-2] + 1:rules[-1]]:
        found = SUMMARY.match(line)
        if not found or found.group(2) in times:
            return None
        times[found.group(2)] = float(found.group(1))
    return times if len(times) == 2 else None


def path_slacks(path, lines, check):
    """Slack of every path in the report, each checked against its summary lines."""
    slacks = []
    block = []
    for line in lines:
        line = line.strip()
        found = SLACK.match(line)
        if not found:
            block.append(line)
            continue
        slack = float(found.group(1))
        times = summary_times(block)
        if times is None:
            raise MeasurementError(f"{path}: slack {slack} without its required and arrival times")
        # The summary prints the arrival time negated.
        margin = times["required"] + times["arrival"]
        if abs((margin if check == "max" else -margin) - slack) > 2 * DIGITS:
            raise MeasurementError(f"{path}: slack {slack} disagrees with its required and arrival times")
        if (slack < 0) != (found.group(2) == "VIOLATED"):
            raise MeasurementError(f"{path}: slack {slack} marked {found.group(2)}")
        slacks.append(slack)
        block = []
    return slacks


def read_timing(path, corner):
    """Worst slack in ns of one corner's report, for the check that the corner is timed at."""
    check = CORNERS[corner]
    lines = read_text(path).splitlines()
    if not lines or lines[0].split()[:2] != ["corner", corner]:
        raise MeasurementError(f"{path}: not a report of the {corner} corner")
    if "time 1ns" not in (line.strip() for line in lines):
        raise MeasurementError(f"{path}: time unit is not 1ns")

    worst = [index for index, line in enumerate(lines) if WORST.match(line.strip())]
    if len(worst) != 1:
        raise MeasurementError(f"{path}: {len(worst)} worst-slack lines, expected one")
    found = WORST.match(lines[worst[0]].strip())
    if found.group(1) != check:
        raise MeasurementError(f"{path}: worst {found.group(1)} slack, expected {check}")

    if any("clock network delay (ideal)" in line for line in lines):
        raise MeasurementError(f"{path}: ideal clock, the routed tree was not timed")
    slacks = path_slacks(path, lines[:worst[0]], check)
    if not slacks:
        raise MeasurementError(f"{path}: no timed path")
    if abs(min(slacks) - float(found.group(2))) > DIGITS:
        raise MeasurementError(f"{path}: worst slack {found.group(2)} is not the worst path's {min(slacks)}")

    setup_warnings = [line.strip() for line in lines[worst[0] + 1:] if line.strip()]
    if setup_warnings:
        raise MeasurementError(f"{path}: check_setup: {setup_warnings[0]}")
    return min(slacks)


# ROUTING

def read_route(metrics_path, report_path):
    """Violations after detailed route, from the metrics and the violation list, which must agree."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{metrics_path}: not JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasurementError(f"{metrics_path}: no violation count of detailed route")

    listed = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith("\t"):
            raise MeasurementError(f"{report_path}:{number}: unexpected line: {line.strip()}")
    if listed != count:
        raise MeasurementError(
            f"{report_path}: {listed} violations listed, the metrics say {count}")
    return count


# RUN

def measure(folder):
    folder = Path(folder)
    return Figures(
        setup_slack_ns=read_timing(folder / "timing_slow.rpt", "slow"),
        hold_slack_ns=read_timing(folder / "timing_fast.rpt", "fast"),
        route_violations=read_route(folder / ROUTE_METRICS, folder / ROUTE_REPORT),
    )


def figures(result):
    return [("setup_slack_ns", result.setup_slack_ns),
            ("hold_slack_ns", result.hold_slack_ns),
            ("route_violations", result.route_violations)]


if __name__ == "__main__":
    sys.exit(run_cli(measure, figures, sys.argv[1:], "python3 -m ldo_meas.flow_report FLOW_DIR"))
