# ==============================================================================
# test_sim.py    period deck pins and log figures
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pantherm.sim import SimulationError, check_log, log_figures, period_deck, stop_block


def trim_levels(code):
    deck = period_deck("h.spice", "n.spice", 27, 3.3, 1.2, code, "run.dat")
    return {int(bit): level for bit, level in re.findall(r"^vtrim(\d) \S+ 0 \{(\w+)\}", deck, re.M)}


def test_trim_pins_follow_the_code():
    assert trim_levels(16) == {4: "vddd", 3: "0", 2: "0", 1: "0", 0: "0"}
    assert trim_levels(1) == {4: "0", 3: "0", 2: "0", 1: "0", 0: "vddd"}
    assert trim_levels(12) == {4: "0", 3: "vddd", 2: "vddd", 1: "0", 0: "0"}
    assert trim_levels(19) == {4: "vddd", 3: "0", 2: "0", 1: "vddd", 0: "vddd"}


def test_deck_rejects_bad_code():
    with pytest.raises(ValueError):
        period_deck("h.spice", "n.spice", 27, 3.3, 1.2, 32, "run.dat")


def test_deck_sets_conditions():
    deck = period_deck("h.spice", "n.spice", -40, 3.0, 1.08, 16, "run.dat")
    assert ".temp -40" in deck and ".param vdd=3.0" in deck and ".param vddd=1.08" in deck


def test_log_figures():
    text = "noise\nop_vptat = 7.312e-01\nop_vref = 1.0405\n"
    assert log_figures(text, ("op_vptat", "op_vref")) == {"op_vptat": 0.7312, "op_vref": 1.0405}


@pytest.mark.parametrize("text", [
    "op_vptat = 0.73\n",
    "op_vptat = 0.73\nop_vref = \n",
    "op_vptat = 0.73\nop_vref = 1.04V\n",
    "op_vptat = 0.73\nop_vref = 1.04\nop_vref = 1.05\n",
])
def test_log_figures_bad(text):
    with pytest.raises(SimulationError):
        log_figures(text, ("op_vptat", "op_vref"))


# ------------------------------------------------------------------------------
# Planned end of the period run
# ------------------------------------------------------------------------------

STOPPED = """Circuit: pantherm period run, code 16
1 : condition met: stop  when v(measured) > 0.5
doAnalyses: pause requested

tran simulation interrupted
op_vptat = 0.73
"""


def test_deck_stops_on_both_counts():
    deck = period_deck("h.spice", "n.spice", 27, 3.3, 1.2, 16, "run.dat")
    assert "stop when v(measured) > 0.5" in deck
    assert re.search(r"^aboth \[d_ptat_full d_ref_full\] d_measured", deck, re.M)
    assert deck.index("stop when") < deck.index("tran 10n")
    assert re.search(r"^save .*\bmeasured\b", deck, re.M)


# A stop that lands in a rejected step names the step's state instead.
STOPPED_IN_STEP = STOPPED.replace("pause requested", "Too many iterations without convergence")


@pytest.mark.parametrize("text", [STOPPED, STOPPED_IN_STEP])
def test_planned_stop_is_accepted(text):
    check_log(text)


@pytest.mark.parametrize("text", [
    STOPPED.replace("1 : condition met: stop  when v(measured) > 0.5\n", ""),
    STOPPED_IN_STEP.replace("1 : condition met: stop  when v(measured) > 0.5\n", ""),
    STOPPED + "doAnalyses: TRAN:  Timestep too small; time = 1.3e-06\n",
    "doAnalyses: Too many iterations without convergence\n" + STOPPED,
    "Error: no such vector osc_ref\n",
])
def test_failures_in_the_log(text):
    with pytest.raises(SimulationError):
        check_log(text)


# ------------------------------------------------------------------------------
# Edge counters on known clocks
# ------------------------------------------------------------------------------
# Clocks of 100 ns and 170 ns with rising crossings at 10.5 ns + k 100 ns and
# 30.5 ns + k 170 ns. The fifth rising edge after 2 us is at 2410.5 ns for the
# first and 2750.5 ns for the second, so the run must stop just after 2750.5 ns
# whichever of the two is the reference clock.

FAST = "pulse(0 1.2 10n 1n 1n 49n 100n)"
SLOW = "pulse(0 1.2 30n 1n 1n 84n 170n)"


def stop_time_of(tmp_path, ptat, ref, periods=4):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "counter.sp"
    deck.write_text(f"""edge counter test
.param vddd=1.2
vptat osc_ptat 0 {ptat}
vref osc_ref 0 {ref}
{stop_block(periods)}
.control
save osc_ptat osc_ref measured
stop when v(measured) > 0.5
tran 1n 5u
let stop_at = time[length(time) - 1]
echo "stop_at = $&stop_at"
quit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    check_log(log)
    return log_figures(log, ("stop_at",))["stop_at"]


@pytest.mark.parametrize("ptat, ref", [(FAST, SLOW), (SLOW, FAST)])
def test_counter_stops_after_the_slower_clock(tmp_path, ptat, ref):
    assert 2750.5e-9 < stop_time_of(tmp_path, ptat, ref) < 2770e-9


def test_counter_waits_for_a_stopped_clock(tmp_path):
    assert stop_time_of(tmp_path, FAST, "0") > 4.99e-6


@pytest.mark.parametrize("ptat, ref", [(FAST, SLOW), (SLOW, FAST)])
def test_longer_count(tmp_path, ptat, ref):
    # twelfth edges after 2 us: 3110.5 ns and 3940.5 ns
    assert 3940.5e-9 < stop_time_of(tmp_path, ptat, ref, periods=11) < 3960e-9


def test_count_of_one_bit(tmp_path):
    # eighth edges after 2 us: 2710.5 ns and 3260.5 ns
    assert 3260.5e-9 < stop_time_of(tmp_path, FAST, SLOW, periods=7) < 3280e-9


# ------------------------------------------------------------------------------
# Priority of a run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nice, prefix", [(0, ["ngspice"]), (19, ["nice", "-n", "19", "ngspice"])])
def test_run_priority(monkeypatch, tmp_path, nice, prefix):
    import pantherm.sim as sim
    commands = []

    def fake_run(command, **options):
        commands.append(command)
        Path(command[command.index("-o") + 1]).write_text("op_vptat = 0.73\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(sim.subprocess, "run", fake_run)
    sim.run_ngspice("deck\n.end\n", tmp_path, "run", nice)
    assert commands[0][:len(prefix)] == prefix
    assert (tmp_path / ".spiceinit").read_text().strip()
    assert not list(tmp_path.glob(".spiceinit.*"))


def test_period_runs_set_their_tolerance_after_the_header():
    from pantherm.block_runs import ramp_deck, string_deck
    for deck in (period_deck("h.spice", "n.spice", 27, 3.3, 1.2, 16, "run.dat"),
                 ramp_deck("h.spice", "n.spice", 27, 3.3, 1.2, 16, 0.73, 1.05, "run.dat")):
        assert deck.index(".option reltol=0.0003") > deck.index(".include h.spice")
    assert "reltol" not in string_deck("h.spice", "n.spice", 27, 3.3, 1.2, 16)
