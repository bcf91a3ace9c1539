"""Sequencer flow figures.

Reads the stock flow's metrics (detailed route and final report) and the
figures that figures.tcl writes from the final database, and prints each as
"name = number". Anything missing or unreadable is an error, never a zero.
"""

import json
import math
import sys
from pathlib import Path

ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
FIGURES = "figures.txt"

DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
CORE_AREA = "finish__design__core__area"
CELL_AREA = "finish__design__instance__area__stdcell"

SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]
UNROUTED = "unrouted_nets"

# OpenSTA gives about 1e30 for a corner with no constrained path
NO_PATH = 1e20


class ReportError(Exception):
    pass


def number(value, where):
    # Accept JSON numbers and numeric text only
    if isinstance(value, bool):
        raise ReportError(f"{where} is not a number: {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ReportError(f"{where} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise ReportError(f"{where} is not finite: {value!r}")
    return result


def count(value, where):
    result = number(value, where)
    if result < 0 or result != int(result):
        raise ReportError(f"{where} is not a count: {value!r}")
    return int(result)


def read_metrics(path, names):
    # Read named figures from one of the flow's metrics files
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing (did the flow step run?)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path} holds no metrics")
    values = {}
    for name in names:
        if name not in data:
            raise ReportError(f"{path} has no {name}")
        values[name] = number(data[name], f"{name} in {path}")
    return values


def read_figures(path):
    # Read "name value" lines; a name given twice is an error, not a choice
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing (did the final report run?)")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path} line {line_number}"
        if len(fields) != 2:
            raise ReportError(f"{where} is not 'name value': {line!r}")
        name, value = fields
        if name in values:
            raise ReportError(f"{where} gives {name} a second time")
        values[name] = number(value, f"{name} in {where}")
    for name in SLACKS + [UNROUTED]:
        if name not in values:
            raise ReportError(f"{path} has no {name}")
    for name in SLACKS:
        if abs(values[name]) >= NO_PATH:
            raise ReportError(f"{name} in {path} is {values[name]:g}: no constrained path")
    return values


def figures(log_directory, report_directory):
    # Gather every figure in the order that the script prints them
    route = read_metrics(Path(log_directory) / ROUTE_METRICS, [DRC_ERRORS, ANTENNA_NETS])
    final = read_metrics(Path(log_directory) / FINAL_METRICS, [CORE_AREA, CELL_AREA])
    timing = read_figures(Path(report_directory) / FIGURES)
    drc = count(route[DRC_ERRORS], DRC_ERRORS)
    antenna = count(route[ANTENNA_NETS], ANTENNA_NETS)
    unrouted = count(timing[UNROUTED], UNROUTED)
    result = [
        ("violations", str(drc + antenna + unrouted)),
        ("drc_violations", str(drc)),
        ("antenna_violations", str(antenna)),
        ("unrouted_nets", str(unrouted)),
    ]
    result += [(name, f"{timing[name]:.4f}") for name in SLACKS]
    result += [
        ("area_um2", f"{final[CORE_AREA]:.1f}"),
        ("cell_area_um2", f"{final[CELL_AREA]:.1f}"),
    ]
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_report.py LOG_DIRECTORY REPORT_DIRECTORY", file=sys.stderr)
        return 2
    try:
        result = figures(*arguments)
    except ReportError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
