#!/usr/bin/env python3
"""Worst slack over the flow's corners, and the violations left after routing."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

NS_PER_UNIT = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}

CORNER_LINE = re.compile(r"^slack corner (\S+)\s*$", re.MULTILINE)
UNIT_LINE = re.compile(r"^\s*time\s+(\S+)\s*$", re.MULTILINE)
UNIT_VALUE = re.compile(r"^(\d+(?:\.\d+)?)?([munpf]?s)$")
SLACK_LINE = re.compile(r"^worst slack (max|min)\b(.*)$", re.MULTILINE)

# OpenSTA reports a slack of about 1e30 where a check has no path at all
NO_PATH_NS = 1e6


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def one_match(pattern, text, what, source):
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise FigureError(f"{source}: expected one {what} line, found {len(matches)}")
    return matches[0]


def ns_per_unit(text, source):
    unit = one_match(UNIT_LINE, text, "time unit", source)
    match = UNIT_VALUE.match(unit)
    if not match or match.group(2) not in NS_PER_UNIT:
        raise FigureError(f"{source}: unknown time unit {unit!r}")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * NS_PER_UNIT[match.group(2)]


def slack_ns(value, scale, source):
    try:
        number = float(value)
    except ValueError:
        raise FigureError(f"{source}: no number in slack {value!r}") from None
    if not math.isfinite(number) or abs(number * scale) >= NO_PATH_NS:
        raise FigureError(f"{source}: slack {value!r} is not that of a timed path")
    return number * scale


def corner_slacks(text, source):
    """Return (corner, setup_ns, hold_ns) from the log of flow/corner_slack.tcl."""
    if "[ERROR" in text:
        raise FigureError(f"{source}: the session reported an error")
    corner = one_match(CORNER_LINE, text, "corner", source)
    scale = ns_per_unit(text, source)

    values = {}
    for check, rest in SLACK_LINE.findall(text):
        if check in values:
            raise FigureError(f"{source}: two lines of worst slack {check}")
        values[check] = slack_ns(rest.strip(), scale, source)
    for check in ("max", "min"):
        if check not in values:
            raise FigureError(f"{source}: no line of worst slack {check}")
    return corner, values["max"], values["min"]


def worst_slacks(reports):
    """Worst setup and hold slack in ns over (source, text) pairs, one per corner."""
    corners = {}
    for source, text in reports:
        corner, setup, hold = corner_slacks(text, source)
        if corner in corners:
            raise FigureError(f"{source}: corner {corner} is read twice")
        corners[corner] = (setup, hold)
    if len(corners) < 2:
        raise FigureError("the flow times a slow and a fast corner, but fewer were read")
    for corner, (setup, hold) in corners.items():
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    return (min(setup for setup, _ in corners.values()),
            min(hold for _, hold in corners.values()))


def route_violations(metrics_text, drc_text, source="route"):
    """Violations after detailed routing, from the metrics and checked against the report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{source}: metrics are not JSON ({error.msg})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"{source}: no count detailedroute__route__drc_errors in the metrics")

    # The router's report lists each violation left, and is empty when none is
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and listed == 0:
        raise FigureError(f"{source}: the DRC report lists nothing that can be counted")
    if listed != count:
        raise FigureError(f"{source}: the metrics give {count} violations, the DRC report {listed}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", action="append", required=True, metavar="LOG",
                        help="log of flow/corner_slack.tcl, once for each corner")
    parser.add_argument("--route-metrics", required=True, metavar="JSON",
                        help="metrics of the detailed route (5_2_route.json)")
    parser.add_argument("--route-drc", required=True, metavar="RPT",
                        help="DRC report of the detailed route (5_route_drc.rpt)")
    args = parser.parse_args(argv)

    try:
        setup, hold = worst_slacks([(path, read_text(path)) for path in args.slack])
        violations = route_violations(read_text(args.route_metrics), read_text(args.route_drc),
                                      args.route_metrics)
    except FigureError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
