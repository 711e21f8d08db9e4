#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py : routing violations and worst slack of the trim flow
# ------------------------------------------------------------------------------
"""Usage: flow_figures.py DRC_REPORT ROUTE_METRICS CORNER=TIMING_LOG [...]

DRC_REPORT is the detailed router's final violation report (5_route_drc.rpt)
and ROUTE_METRICS its metrics (5_2_route.json). Each TIMING_LOG is the output
of flow/trim_search/final_timing.tcl at one corner. Prints the violation count
and the worst setup and hold slack over all corners, or fails with a reason.
"""

import decimal
import json
import re
import sys

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
SLACK_LINE = re.compile(r"^worst_slack (\S+) (max|min) (\S+)$")

# OpenSTA gives about 1e30 where no path is constrained.
SLACK_LIMIT_NS = decimal.Decimal("1e6")
STEP_NS = decimal.Decimal("0.001")


class FigureError(Exception):
    pass


# ==============================================================================
# Routing
# ==============================================================================

def drc_count(text):
    """Violations in a detailed-routing DRC report; an empty report has none."""
    types = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    boxes = sum(1 for line in text.splitlines() if line.strip().startswith("bbox = "))
    if types != boxes:
        raise FigureError(f"garbled DRC report: {types} violations but {boxes} boxes")
    if types == 0 and text.strip():
        raise FigureError("garbled DRC report: text but no violation")
    return types


def route_metrics(text):
    """(DRC violations, nets with antenna violations) from the route metrics."""
    # The antenna count appears once for each check, and json keeps the last,
    # which is the check after the final routing pass.
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"garbled route metrics: {error}") from None
    counts = []
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"route metrics have no count {key} (found {value!r})")
        counts.append(value)
    return tuple(counts)


def violations(report_text, metrics_text):
    """Routing DRC violations plus nets that break the antenna rule."""
    drc, antenna_nets = route_metrics(metrics_text)
    listed = drc_count(report_text)
    if listed != drc:
        raise FigureError(f"DRC report lists {listed} violations, the metrics {drc}")
    return drc + antenna_nets


# ==============================================================================
# Timing
# ==============================================================================

def corner_slacks(text, corner):
    """{'setup': ns, 'hold': ns} from one corner's timing log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst_slack"):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FigureError(f"garbled slack line: {line!r}")
        name, side, value = match.groups()
        if name != corner:
            raise FigureError(f"slack of corner {name} in the log of {corner}")
        check = "setup" if side == "max" else "hold"
        if check in found:
            raise FigureError(f"two {check} slack lines for {corner}")
        try:
            slack = decimal.Decimal(value)
        except decimal.InvalidOperation:
            raise FigureError(f"garbled slack line: {line!r}") from None
        if not slack.is_finite() or abs(slack) >= SLACK_LIMIT_NS:
            raise FigureError(f"no constrained {check} path at {corner} ({value})")
        found[check] = slack
    for check in ("setup", "hold"):
        if check not in found:
            raise FigureError(f"no {check} slack for {corner}")
    return found


def rounded_down(slack):
    """Slack to 1 ps, rounded down so that rounding never passes a failing path."""
    result = slack.quantize(STEP_NS, rounding=decimal.ROUND_FLOOR)
    if slack.is_signed() and result == 0:
        return -STEP_NS
    return result


def worst(slacks):
    """Least setup and hold slack over {corner: {'setup': ns, 'hold': ns}}."""
    if not slacks:
        raise FigureError("no corner timed")
    setup = min(figures["setup"] for figures in slacks.values())
    hold = min(figures["hold"] for figures in slacks.values())
    return setup, hold


# ==============================================================================
# Command line
# ==============================================================================

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def figures(drc_report, route_json, timing_logs):
    count = violations(read(drc_report), read(route_json))
    slacks = {}
    for entry in timing_logs:
        corner, sep, path = entry.partition("=")
        if not sep or not corner or not path:
            raise FigureError(f"timing log not given as CORNER=PATH: {entry!r}")
        if corner in slacks:
            raise FigureError(f"corner {corner} given twice")
        slacks[corner] = corner_slacks(read(path), corner)
    setup, hold = worst(slacks)
    return [
        f"violations = {count}",
        f"setup_slack_ns = {rounded_down(setup)}",
        f"hold_slack_ns = {rounded_down(hold)}",
    ]


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1], argv[2], argv[3:])
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
