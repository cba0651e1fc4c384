#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py  routed sequencer figures from the flow reports
# ----------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEY = "detailedroute__route__drc_errors"

TITLE = re.compile(r"^corner (\S+) (\S+)$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
RULE = re.compile(r"^(=+|-+)$")
HEADER = re.compile(r"^Group\s+Slack$")


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# Corner slack report
# ---------------------------------------------------------------------------
def read_slack(path):
    """Worst slack in ns for each (corner, check) of the corner slack report."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None

    groups = {}
    section = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or RULE.match(line) or HEADER.match(line):
            continue
        title = TITLE.match(line)
        if title:
            section = (title.group(1), title.group(2))
            if section in groups:
                raise ReportError(f"{path}:{number}: corner {section[0]} {section[1]} twice")
            groups[section] = []
            continue
        group = GROUP.match(line)
        if group and section is not None:
            groups[section].append(float(group.group(2)))
            continue
        raise ReportError(f"{path}:{number}: unparsed line '{line}'")

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = groups.get((corner, check))
            if values is None:
                raise ReportError(f"{path}: no section for corner {corner} {check}")
            if not values:
                raise ReportError(f"{path}: no path groups for corner {corner} {check}")
            worst[(corner, check)] = min(values)
    return worst


# ---------------------------------------------------------------------------
# Detailed-route metrics
# ---------------------------------------------------------------------------
def read_route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"{path}: no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {ROUTE_KEY} is '{value}', not a count")
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise ReportError(f"{path}: {ROUTE_KEY} is {value}, not a count")
    return int(value)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(slack_path, route_path):
    worst = read_slack(slack_path)
    lines = [f"{check}_slack_{corner}_ns = {worst[(corner, check)]:.4f}"
             for check in CHECKS for corner in CORNERS]
    lines.append(f"route_violations = {read_route_violations(route_path)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed sequencer.")
    parser.add_argument("--slack", required=True, help="corner slack report of the final stage")
    parser.add_argument("--route", required=True, help="metrics file of detailed routing")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.slack, args.route)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
