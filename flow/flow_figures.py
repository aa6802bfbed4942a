#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py    timing, routing and power figures of the flow
# ==============================================================================

import json
import math
import re
import sys
from pathlib import Path

CLOCKS = ("clk", "osc_ptat", "osc_ref")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
GATES = ("busy_gate", "sequence_gate")
ACTIVITIES = ("convert", "idle")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CLOCK_LINE = re.compile(rf"^pantherm clock (\S+) ({NUMBER})$")
SLACK_LINE = re.compile(rf"^pantherm slack (setup|hold) (\S+) ({NUMBER}|none)$")
GATE_LINE = re.compile(rf"^pantherm gate (\S+) (setup|hold) (\S+) ({NUMBER}|none)$")
POWER_LINE = re.compile(rf"^pantherm power (convert|idle) (\S+) ({NUMBER})$")

ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing and power report
# ------------------------------------------------------------------------------

def _corner(number, corner):
    if corner not in CORNERS:
        raise FlowError(f"line {number}: unknown corner {corner}")


def read_report(text):
    """Clock periods, worst slacks, gating-check slacks and power from sta.tcl's lines.

    Returns the periods by clock, the worst slack by (check, corner), the worst
    gating-check slack by (check, corner) and the power in uW by (activity, corner).
    """
    periods = {}
    slacks = {(check, corner): [] for check in CHECKS for corner in CORNERS}
    gates = {(gate, check, corner): [] for gate in GATES for check in CHECKS for corner in CORNERS}
    power = {}

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("pantherm "):
            continue

        clock = CLOCK_LINE.match(line)
        slack = SLACK_LINE.match(line)
        gate = GATE_LINE.match(line)
        watts = POWER_LINE.match(line)
        if clock:
            name, period = clock[1], float(clock[2])
            if name in periods:
                raise FlowError(f"line {number}: clock {name} is given twice")
            periods[name] = period
        elif slack:
            check, corner, value = slack[1], slack[2], slack[3]
            _corner(number, corner)
            if value == "none":
                raise FlowError(f"line {number}: no {check} path at the {corner} corner")
            slacks[(check, corner)].append(float(value))
        elif gate:
            name, check, corner, value = gate[1], gate[2], gate[3], gate[4]
            if name not in GATES:
                raise FlowError(f"line {number}: unknown clock gate {name}")
            _corner(number, corner)
            if value == "none":
                raise FlowError(f"line {number}: no {check} gating check of {name} at the {corner} corner")
            gates[(name, check, corner)].append(float(value))
        elif watts:
            activity, corner, value = watts[1], watts[2], float(watts[3])
            _corner(number, corner)
            if (activity, corner) in power:
                raise FlowError(f"line {number}: {activity} power at the {corner} corner is given twice")
            if not math.isfinite(value) or value <= 0:
                raise FlowError(f"line {number}: {activity} power {value} uW is not positive")
            power[(activity, corner)] = value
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

    gate_worst = {}
    for (name, check, corner), values in gates.items():
        if not values:
            raise FlowError(f"no {check} gating check of {name} at the {corner} corner")
        key = (check, corner)
        gate_worst[key] = min(values + [gate_worst.get(key, math.inf)])

    for activity in ACTIVITIES:
        for corner in CORNERS:
            if (activity, corner) not in power:
                raise FlowError(f"no {activity} power at the {corner} corner")

    return periods, worst, gate_worst, power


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
    periods, worst, gate_worst, power = read_report(report_text)
    violations = read_route_violations(route_text)

    lines = [f"clock_period_ns = {max(periods.values()):.4f}"]
    for check in CHECKS:
        lines.append(f"{check}_slack_ns = {min(worst[(check, corner)] for corner in CORNERS):.4f}")
    for check in CHECKS:
        for corner in CORNERS:
            lines.append(f"{check}_slack_{corner}_ns = {worst[(check, corner)]:.4f}")
    for check in CHECKS:
        lines.append(f"gate_{check}_slack_ns = {min(gate_worst[(check, corner)] for corner in CORNERS):.4f}")
    lines.append(f"route_violations = {violations}")
    for activity in ACTIVITIES:
        lines.append(f"power_{activity}_uw = {max(power[(activity, corner)] for corner in CORNERS):.4f}")
    for activity in ACTIVITIES:
        for corner in CORNERS:
            lines.append(f"power_{activity}_{corner}_uw = {power[(activity, corner)]:.4f}")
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
