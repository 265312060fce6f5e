#!/usr/bin/env python3
"""Violations and worst slack of the controller's flow run, from its metrics, the OpenSTA logs
and the logic bench on the routed netlist."""

import json
import math
import os
import re
import sys

LOGS = os.path.join("logs", "ihp-sg13g2", "hoylen_sar", "base")
ROUTE = {
    "detailedroute__route__drc_errors": "routing DRC",
    "detailedroute__antenna__violating__nets": "antenna nets",
    "detailedroute__antenna__violating__pins": "antenna pins",
}
FINISH = {
    "finish__timing__drv__max_slew": "flow max slew",
    "finish__timing__drv__max_cap": "flow max cap",
    "finish__timing__drv__max_fanout": "flow max fanout",
}
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
CHECKS = ("unannotated_drivers", "setup_warnings")
CORNERS = ("slow", "fast")
LOGIC = "logic_routed.log"


class FigureError(Exception):
    pass


def count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{name} is {value!r}, not a count")
    return value


def metrics(path, keys):
    with open(path) as handle:
        data = json.load(handle)
    return {key: count(data.get(key), f"{os.path.basename(path)}: {key}") for key in keys}


def timing(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0] in COUNTS + SLACKS + CHECKS:
                if fields[0] in values:
                    raise FigureError(f"{path}: {fields[0]} printed twice")
                values[fields[0]] = float(fields[1]) if fields[0] in SLACKS else count(int(fields[1]), fields[0])
    missing = [name for name in COUNTS + SLACKS + CHECKS if name not in values]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")

    # opensta gives 1e30 where no path is timed
    for name in SLACKS:
        if not math.isfinite(values[name]) or abs(values[name]) > 1e6:
            raise FigureError(f"{path}: {name} is {values[name]}, so no path was timed")
    for name in CHECKS:
        if values[name]:
            raise FigureError(f"{path}: {name} is {values[name]}, so the slack cannot be trusted")
    return values


def logic_failures(path):
    """Failure count that the logic bench printed for the routed netlist."""
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == ["failures", "="]:
                found.append(fields[2:])
    if len(found) != 1:
        raise FigureError(f"{path}: failures printed {len(found)} times, expected once")
    if len(found[0]) != 1 or not re.fullmatch(r"[0-9]+", found[0][0]):
        raise FigureError(f"{path}: failures = {' '.join(found[0])!r} is not a count")
    return int(found[0][0])


def figures(work):
    parts = metrics(os.path.join(work, LOGS, "5_2_route.json"), ROUTE)
    parts.update(metrics(os.path.join(work, LOGS, "6_report.json"), FINISH))
    names = {**ROUTE, **FINISH}
    corners = {}
    for corner in CORNERS:
        values = corners[corner] = timing(os.path.join(work, f"sta_{corner}.log"))
        for name in COUNTS:
            parts[f"{corner}.{name}"] = values[name]
            names[f"{corner}.{name}"] = f"{corner} {name.replace('_', ' ')}"
    parts["logic"] = logic_failures(os.path.join(work, LOGIC))
    names["logic"] = "routed netlist logic bench failures"
    summary = ", ".join(f"{parts[key]} {names[key]}" for key in parts)
    return sum(parts.values()), corners, summary


def main(work):
    try:
        violations, corners, summary = figures(work)
    except (FigureError, OSError, ValueError, TypeError) as error:
        sys.exit(f"flow figures: {type(error).__name__}: {error}")
    print(f"flow: violations summed from {summary}")
    for corner, values in corners.items():
        print(f"flow: {corner} corner, worst setup slack {values['setup_slack_ns']:.4f} ns, hold {values['hold_slack_ns']:.4f} ns")
    print(f"violations = {violations}")
    for corner, values in corners.items():
        print(f"slack_{corner}_ns = {min(values[name] for name in SLACKS):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py WORK_HOME")
    main(sys.argv[1])
