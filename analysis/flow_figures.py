"""The flow bench's figures for the routed trim engine.

route_violations: the violations that the detailed router left, from its metrics file (key
detailedroute__route__drc_errors). setup_slack_ns and hold_slack_ns: the worst over the
corners, each read from that corner's own timing session (flow/sta.tcl), which prints
corner_setup_ns and corner_hold_ns once. A session that printed an error or a warning, and a
figure that is missing, doubled, not a number or unbounded (no path timed), fail.
"""

import argparse
import json
import math
import re
import sys

from analysis.waves import MeasureError, run_cli

DRC_KEY = "detailedroute__route__drc_errors"
SLACK_BOUND_NS = 1e3
COMPLAINT = re.compile(r"^(Error|Warning)\b|^\[(ERROR|WARNING)\b")


def route_violations(path):
    """The detailed router's violation count from its metrics file."""
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise MeasureError(f"{path} has no {DRC_KEY}")
    count = metrics[DRC_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasureError(f"{path}: {DRC_KEY} is {count!r}, not a count")
    return count


def corner_slacks(path):
    """(setup, hold) in ns from one corner's timing log."""
    found = {"corner_setup_ns": [], "corner_hold_ns": []}
    with open(path) as stream:
        for line in stream:
            if COMPLAINT.match(line):
                raise MeasureError(f"{path}: the timing session complained: {line.strip()}")
            name, sep, value = line.partition(" = ")
            if sep and name in found:
                found[name].append(value.strip())
    slacks = []
    for name, values in found.items():
        if len(values) != 1:
            raise MeasureError(f"{path}: {len(values)} lines of {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} is {values[0]!r}, not a number") from None
        if not (math.isfinite(value) and abs(value) < SLACK_BOUND_NS):
            raise MeasureError(f"{path}: {name} is {value!r}, so no path was timed")
        slacks.append(value)
    return tuple(slacks)


def figures(route_json, corner_logs):
    """The bench's three figures: violations, and the worst setup and hold slack over the corners."""
    if not corner_logs:
        raise MeasureError("no corner's timing log")
    slacks = [corner_slacks(path) for path in corner_logs]
    return {
        "route_violations": route_violations(route_json),
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
    }


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.flow_figures", description=__doc__.split("\n")[0])
    parser.add_argument("route_json", help="the detailed router's metrics (5_2_route.json)")
    parser.add_argument("corner_logs", nargs="+", help="each corner's timing log")
    args = parser.parse_args(argv)
    result = figures(args.route_json, args.corner_logs)
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("flow_figures", _main))
