# ==============================================================================
# test_flow_figures.py    flow figures from known reports
# ==============================================================================

from pathlib import Path

import pytest

from flow.flow_figures import FlowError, figures, main, read_route_violations, read_timing

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_report.log").read_text()
ROUTE = (CASES / "flow_route.json").read_text()

CLOCK_LINES = "pantherm clock clk 50.0\npantherm clock osc_ptat 50.0\npantherm clock osc_ref 50.0\n"


def slack_report(setup_slow, setup_fast, hold_slow, hold_fast):
    return CLOCK_LINES + (
        f"pantherm slack setup slow {setup_slow}\n"
        f"pantherm slack setup fast {setup_fast}\n"
        f"pantherm slack hold slow {hold_slow}\n"
        f"pantherm slack hold fast {hold_fast}\n"
    )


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
    assert printed["route_violations"] == "3"


def test_longest_clock_is_reported():
    periods, _ = read_timing(REPORT)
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


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable"):
        read_timing((CASES / "flow_report_garbled.log").read_text())


@pytest.mark.parametrize("dropped", ["pantherm slack hold fast", "pantherm slack setup slow"])
def test_missing_corner_fails(dropped):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(dropped))
    with pytest.raises(FlowError, match="no (setup|hold) slack"):
        read_timing(text)


def test_unconstrained_corner_fails():
    with pytest.raises(FlowError, match="no hold path"):
        read_timing(slack_report(1.0, 1.0, 0.2, "none"))


def test_missing_clock_fails():
    text = REPORT.replace("pantherm clock osc_ref 25.0000\n", "")
    with pytest.raises(FlowError, match="osc_ref"):
        read_timing(text)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        read_timing("")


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
    assert printed[-1] == "route_violations = 3"
