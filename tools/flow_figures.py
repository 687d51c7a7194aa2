#!/usr/bin/env python3
"""Figures of the encoder's OpenROAD flow."""
import argparse
import re
import sys

PATH_TYPE = re.compile(r"^Path Type:\s*(max|min)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as err:
        raise ReportError(f"{path}: {err.strerror}") from err


def route_violations(path):
    """Violations in the detailed router's DRC report; an empty report has none."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not count:
        raise ReportError(f"{path}: no 'violation type' entry in a report that is not empty")
    return count


def worst_slacks(path):
    """Worst setup (max) and hold (min) slack of one corner's report_checks output, in ns."""
    slacks = {"max": [], "min": []}
    kind = None
    for line in read_text(path).splitlines():
        match = PATH_TYPE.match(line)
        if match:
            if kind:
                raise ReportError(f"{path}: a {kind} path without its slack")
            kind = match.group(1)
            continue
        match = SLACK.match(line)
        if match:
            if not kind:
                raise ReportError(f"{path}: a slack outside any path")
            slacks[kind].append(float(match.group(1)))
            kind = None
    if kind:
        raise ReportError(f"{path}: a {kind} path without its slack")
    for kind, values in slacks.items():
        if not values:
            raise ReportError(f"{path}: no {kind} path")
    return min(slacks["max"]), min(slacks["min"])


def figures(drc_report, timing_reports):
    corners = [worst_slacks(path) for path in timing_reports]
    return {
        "route_violations": route_violations(drc_report),
        "setup_slack_ns": min(setup for setup, _ in corners),
        "hold_slack_ns": min(hold for _, hold in corners),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("drc_report", help="the detailed router's DRC report")
    parser.add_argument("timing_reports", nargs="+", help="report_checks output, one per corner")
    args = parser.parse_args(argv)
    print(f"flow_figures: reading {args.drc_report} and {len(args.timing_reports)} timing reports",
          file=sys.stderr)
    try:
        result = figures(args.drc_report, args.timing_reports)
    except ReportError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
