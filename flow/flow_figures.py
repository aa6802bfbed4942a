#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py    clock, slack and routing figures of the flow
# ==============================================================================

import json
import re
import sys
from pathlib import Path

CLOCKS = ("clk", "osc_ptat", "osc_ref")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CLOCK_LINE = re.compile(rf"^pantherm clock (\S+) ({NUMBER})$")
SLACK_LINE = re.compile(rf"^pantherm slack (setup|hold) (\S+) ({NUMBER}|none)$")

ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------------

def read_timing(text):
    """Clock periods and worst slacks from the lines that sta.tcl prints."""
    periods = {}
    slacks = {(check, corner): [] for check in CHECKS for corner in CORNERS}

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("pantherm "):
            continue

        clock = CLOCK_LINE.match(line)
        slack = SLACK_LINE.match(line)
        if clock:
            name, period = clock[1], float(clock[2])
            if name in periods:
                raise FlowError(f"line {number}: clock {name} is given twice")
            periods[name] = period
        elif slack:
            check, corner, value = slack[1], slack[2], slack[3]
            if corner not in CORNERS:
                raise FlowError(f"line {number}: unknown corner {corner}")
            if value == "none":
                raise FlowError(f"line {number}: no {check} path at the {corner} corner")
            slacks[(check, corner)].append(float(value))
        else:
            raise FlowError(f"line {number}: unreadable figure line: {line}")

    missing = [name for name in CLOCKS if name not in periods]
    if missing:
        raise FlowError(f"clocks missing from the report: {', '.join(missing)}")
    extra = sorted(set(periods) - set(CLOCKS))
    if extra:
        raise FlowError(f"clocks not in the design: {', '.join(extra)}")

    worst = {}
    for (check, corner), values in slacks.items():
        if not values:
            raise FlowError(f"no {check} slack at the {corner} corner")
        worst[(check, corner)] = min(values)

    return periods, worst


# ------------------------------------------------------------------------------
# Routing metrics
# ------------------------------------------------------------------------------

def read_route_violations(text):
    """Violations left by detailed routing, from the flow's metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"routing metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"routing metrics have no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_KEY} is not a count: {value!r}")
    return value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(report_text, route_text):
    periods, worst = read_timing(report_text)
    violations = read_route_violations(route_text)

    lines = [f"clock_period_ns = {max(periods.values()):.4f}"]
    for check in CHECKS:
        lines.append(f"{check}_slack_ns = {min(worst[(check, corner)] for corner in CORNERS):.4f}")
    for check in CHECKS:
        for corner in CORNERS:
            lines.append(f"{check}_slack_{corner}_ns = {worst[(check, corner)]:.4f}")
    lines.append(f"route_violations = {violations}")
    return lines


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_figures.py 6_report.log 5_2_route.json", file=sys.stderr)
        return 2
    try:
        report_text = Path(arguments[0]).read_text()
        route_text = Path(arguments[1]).read_text()
        lines = figures(report_text, route_text)
    except (OSError, FlowError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
