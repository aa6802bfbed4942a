# ==============================================================================
# test_flow_figures.py    flow figures from known reports
# ==============================================================================

from pathlib import Path

import pytest

from flow.flow_figures import FlowError, figures, main, read_report, read_route_violations

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_report.log").read_text()
ROUTE = (CASES / "flow_route.json").read_text()

CLOCK_LINES = "pantherm clock clk 50.0\npantherm clock osc_ptat 50.0\npantherm clock osc_ref 50.0\n"
GATE_LINES = "".join(f"pantherm gate {gate} {check} {corner} 1.0\n"
                     for gate in ("busy_gate", "sequence_gate")
                     for check in ("setup", "hold") for corner in ("slow", "fast"))


def power_lines(convert_slow=20.0, convert_fast=30.0, idle_slow=0.5, idle_fast=0.7):
    return (f"pantherm power convert slow {convert_slow}\n"
            f"pantherm power convert fast {convert_fast}\n"
            f"pantherm power idle slow {idle_slow}\n"
            f"pantherm power idle fast {idle_fast}\n")


def slack_report(setup_slow, setup_fast, hold_slow, hold_fast, gates=GATE_LINES, power=None):
    return CLOCK_LINES + (
        f"pantherm slack setup slow {setup_slow}\n"
        f"pantherm slack setup fast {setup_fast}\n"
        f"pantherm slack hold slow {hold_slow}\n"
        f"pantherm slack hold fast {hold_fast}\n"
    ) + gates + (power_lines() if power is None else power)


def values(lines):
    return {name: value for name, value in (line.split(" = ") for line in lines)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_report():
    printed = values(figures(REPORT, ROUTE))
    assert printed["clock_period_ns"] == "50.0000"
    assert printed["setup_slack_ns"] == "3.2500"
    assert printed["hold_slack_ns"] == "0.0660"
    assert printed["setup_slack_slow_ns"] == "3.2500"
    assert printed["setup_slack_fast_ns"] == "7.1000"
    assert printed["hold_slack_slow_ns"] == "0.2268"
    assert printed["hold_slack_fast_ns"] == "0.0660"
    assert printed["gate_setup_slack_ns"] == "38.7520"
    assert printed["gate_hold_slack_ns"] == "0.4047"
    assert printed["route_violations"] == "3"
    assert printed["power_convert_uw"] == "21.5000"
    assert printed["power_idle_uw"] == "0.8125"
    assert printed["power_convert_slow_uw"] == "21.5000"
    assert printed["power_convert_fast_uw"] == "18.7500"
    assert printed["power_idle_slow_uw"] == "0.6085"
    assert printed["power_idle_fast_uw"] == "0.8125"


def test_longest_clock_is_reported():
    periods, *_ = read_report(REPORT)
    assert periods == {"clk": 50.0, "osc_ptat": 40.0, "osc_ref": 25.0}
    shorter = REPORT.replace("pantherm clock clk 50.0000", "pantherm clock clk 20.0000")
    assert values(figures(shorter, ROUTE))["clock_period_ns"] == "40.0000"


def test_negative_slack_keeps_its_sign():
    printed = values(figures(slack_report(-1.25, 2.5, -0.031, 0.2), ROUTE))
    assert printed["setup_slack_ns"] == "-1.2500"
    assert printed["hold_slack_ns"] == "-0.0310"


# ------------------------------------------------------------------------------
# Worst of two corners, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(0.5, 1.5), (1.5, 0.5), (-0.2, 0.1), (0.1, -0.2)])
def test_worst_setup_over_corners(slow, fast):
    printed = values(figures(slack_report(slow, fast, 1.0, 1.0), ROUTE))
    assert float(printed["setup_slack_ns"]) == pytest.approx(min(slow, fast))


@pytest.mark.parametrize("slow, fast", [(0.05, 0.3), (0.3, 0.05), (-0.01, 0.02), (0.02, -0.01)])
def test_worst_hold_over_corners(slow, fast):
    printed = values(figures(slack_report(9.0, 9.0, slow, fast), ROUTE))
    assert float(printed["hold_slack_ns"]) == pytest.approx(min(slow, fast))


@pytest.mark.parametrize("slow, fast", [(0.5, 1.5), (1.5, 0.5), (-0.2, 0.1), (0.1, -0.2)])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_gating_check_over_corners(check, slow, fast):
    gates = GATE_LINES.replace(f"busy_gate {check} slow 1.0", f"busy_gate {check} slow {slow}") \
                      .replace(f"sequence_gate {check} fast 1.0", f"sequence_gate {check} fast {fast}")
    printed = values(figures(slack_report(9.0, 9.0, 1.0, 1.0, gates=gates), ROUTE))
    assert float(printed[f"gate_{check}_slack_ns"]) == pytest.approx(min(slow, fast))


@pytest.mark.parametrize("slow, fast", [(12.0, 25.0), (25.0, 12.0)])
def test_worst_power_over_corners(slow, fast):
    printed = values(figures(slack_report(9.0, 9.0, 1.0, 1.0, power=power_lines(slow, fast, fast / 20, slow / 20)),
                             ROUTE))
    assert float(printed["power_convert_uw"]) == pytest.approx(max(slow, fast))
    assert float(printed["power_idle_uw"]) == pytest.approx(max(slow, fast) / 20)
    assert float(printed["power_convert_slow_uw"]) == pytest.approx(slow)
    assert float(printed["power_idle_slow_uw"]) == pytest.approx(fast / 20)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable"):
        read_report((CASES / "flow_report_garbled.log").read_text())


@pytest.mark.parametrize("dropped", ["pantherm slack hold fast", "pantherm slack setup slow"])
def test_missing_corner_fails(dropped):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(dropped))
    with pytest.raises(FlowError, match="no (setup|hold) slack"):
        read_report(text)


def test_unconstrained_corner_fails():
    with pytest.raises(FlowError, match="no hold path"):
        read_report(slack_report(1.0, 1.0, 0.2, "none"))


def test_missing_clock_fails():
    text = REPORT.replace("pantherm clock osc_ref 25.0000\n", "")
    with pytest.raises(FlowError, match="osc_ref"):
        read_report(text)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        read_report("")


def test_garbled_power_fails():
    with pytest.raises(FlowError, match="unreadable"):
        read_report((CASES / "flow_report_power_garbled.log").read_text())


@pytest.mark.parametrize("dropped", ["pantherm power convert slow", "pantherm power idle fast"])
def test_missing_power_fails(dropped):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(dropped))
    with pytest.raises(FlowError, match="no (convert|idle) power"):
        read_report(text)


def test_repeated_power_fails():
    with pytest.raises(FlowError, match="twice"):
        read_report(REPORT + "pantherm power idle slow 0.6085\n")


@pytest.mark.parametrize("value", ["0.0", "-3.5"])
def test_power_not_positive_fails(value):
    with pytest.raises(FlowError, match="not positive"):
        read_report(slack_report(1.0, 1.0, 0.2, 0.2, power=power_lines(idle_fast=value)))


def test_power_unknown_corner_fails():
    with pytest.raises(FlowError, match="unknown corner"):
        read_report(REPORT.replace("pantherm power idle fast", "pantherm power idle typical"))


@pytest.mark.parametrize("dropped", ["pantherm gate busy_gate setup slow", "pantherm gate sequence_gate hold fast"])
def test_missing_gating_check_fails(dropped):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(dropped))
    with pytest.raises(FlowError, match="no (setup|hold) gating check"):
        read_report(text)


def test_untimed_gate_fails():
    with pytest.raises(FlowError, match="no hold gating check"):
        read_report(REPORT.replace("pantherm gate busy_gate hold fast 0.4047", "pantherm gate busy_gate hold fast none"))


def test_unknown_gate_fails():
    with pytest.raises(FlowError, match="unknown clock gate"):
        read_report(REPORT + "pantherm gate clk_gate setup slow 30.0\n")


def test_route_count_missing_fails():
    with pytest.raises(FlowError, match="drc_errors"):
        read_route_violations((CASES / "flow_route_no_count.json").read_text())


@pytest.mark.parametrize("text", ["", "{", '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 2.5}'])
def test_route_count_garbled_fails(text):
    with pytest.raises(FlowError):
        read_route_violations(text)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "6_report.log"), str(CASES / "flow_route.json")]) == 1
    assert "flow_figures" in capsys.readouterr().err


def test_command_prints_figures(capsys):
    assert main([str(CASES / "flow_report.log"), str(CASES / "flow_route.json")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "clock_period_ns = 50.0000"
    assert "route_violations = 3" in printed
    assert printed[-1] == "power_idle_fast_uw = 0.8125"
