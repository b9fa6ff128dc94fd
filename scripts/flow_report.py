#!/usr/bin/env python3
"""Figures of the logic's OpenROAD flow."""
import argparse
import json
import math
import pathlib
import re
import sys

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")
SLACK_LIMIT_NS = 100.0


class ReportError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_route(path):
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is missing or not a count")
        counts[key] = value
    return sum(counts.values())


def read_timing(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    corner = re.findall(r"^corner = (\S+)\s*$", text, re.M)
    if len(corner) != 1:
        raise ReportError(f"{path}: no corner line")
    unconstrained = re.findall(r"^unconstrained_ports = (\S+)\s*$", text, re.M)
    if unconstrained != ["0"]:
        raise ReportError(f"{path}: ports without a bound: {unconstrained or 'no count'}")
    slacks = {}
    for name in SLACK_NAMES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines of {name}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: {name} '{found[0]}' is not a number")
        # An unconstrained block reads an infinite slack, which is no pass.
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise ReportError(f"{path}: {name} {found[0]} is out of range")
        slacks[name] = value
    return corner[0], slacks


def worst(route_path, timing_paths):
    figures = {"route_violations": read_route(route_path)}
    corners = {}
    for path in timing_paths:
        corner, slacks = read_timing(path)
        if corner in corners:
            raise ReportError(f"{path}: corner {corner} given twice")
        corners[corner] = slacks
        log(f"flow_report: {corner}: setup {slacks['setup_slack_ns']:+.4f} ns, "
            f"hold {slacks['hold_slack_ns']:+.4f} ns")
    for name in SLACK_NAMES:
        figures[name] = min(slacks[name] for slacks in corners.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="the flow's metrics after detailed routing")
    parser.add_argument("timing", nargs="+", help="one timing report for each corner")
    args = parser.parse_args(argv)
    try:
        figures = worst(args.route, args.timing)
    except ReportError as error:
        log(f"flow_report: {error}")
        return 1
    print(f"route_violations = {figures['route_violations']}")
    for name in SLACK_NAMES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
