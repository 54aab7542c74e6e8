"""Figures of one mr_ctrl flow run, from the reports under its work folder."""

import json
import math
import os
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = os.path.join("sky130hd", "mr_ctrl", "base")
SLACK_REPORT = os.path.join("reports", STAGE, "mr_ctrl_slack.rpt")
ROUTE_METRICS = os.path.join("logs", STAGE, "5_2_route.json")
DRC_ERRORS = "detailedroute__route__drc_errors"

# OpenSTA reports an unconstrained corner as a slack of 1e30
LARGEST_SLACK_NS = 1000.0


class FlowError(Exception):
    pass


def corner_slacks(text):
    """Worst of setup and hold at each corner, from lines such as 'slow hold 0.7952'."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowError(f"slack report, line {number}: {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"slack report, line {number}: {words[2]!r} is no number") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"slack report, line {number}: {words[0]} {words[1]} has no constrained path")
        key = (words[0], words[1])
        if key in found:
            raise FlowError(f"slack report, line {number}: {words[0]} {words[1]} given twice")
        found[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError("slack report lacks " + ", ".join(missing))
    return {corner: min(found[corner, check] for check in CHECKS) for corner in CORNERS}


def route_violations(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    if not isinstance(metrics, dict) or DRC_ERRORS not in metrics:
        raise FlowError(f"route metrics lack {DRC_ERRORS}")
    value = metrics[DRC_ERRORS]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics: {DRC_ERRORS} is {value!r}")
    return value


def read(folder, name):
    path = os.path.join(folder, name)
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def figures(folder):
    slacks = corner_slacks(read(folder, SLACK_REPORT))
    return [
        ("slack_slow_ns", f"{slacks['slow']:.4f}"),
        ("slack_fast_ns", f"{slacks['fast']:.4f}"),
        ("route_violations", str(route_violations(read(folder, ROUTE_METRICS)))),
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
