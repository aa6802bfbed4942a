# ==============================================================================
# test_whole_bench.py    whole-circuit measurement on known signals
# ==============================================================================

import re
from pathlib import Path

import pytest

from deck_runs import edited, run_deck

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "whole.sp"
CASE  = ROOT / "tests" / "cases" / "whole_known.sp"

FIGURES = ("code", "predicted", "code_error", "supply_ua")


def measurement():
    """Parameters and control block of the bench, as it runs them."""
    text = BENCH.read_text()
    params = re.findall(r"^\.(?:cs)?param .*$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert params and control
    return "\n".join(params) + "\n" + control.group(0) + "\n"


def run(tmp_path, changes=()):
    deck = tmp_path / "whole.sp"
    deck.write_text(edited(CASE.read_text(), changes).replace("* measurement\n", measurement()))
    return run_deck(deck, tmp_path)


def errors(text):
    return re.findall(r"^\s*error\b.*$", text, re.I | re.M)


def failed(text, found):
    return bool(errors(text)) and not any(name in found for name in FIGURES)


# ------------------------------------------------------------------------------
# Known sequence
# ------------------------------------------------------------------------------

def test_known_sequence(tmp_path):
    text, found = run(tmp_path)
    assert not errors(text)
    assert found["ptat_periods"] == pytest.approx(64)
    assert found["ref_periods"] == pytest.approx(45)
    assert found["predicted"] == pytest.approx(64 / 1.4, abs=1e-3)
    assert found["code_error"] == pytest.approx(46 - 64 / 1.4, abs=1e-3)
    assert found["supply_ua"] == pytest.approx(100, abs=0.05)
    assert found["wake_us"] == pytest.approx(25.6, abs=0.005)


def test_faster_reference_doubles_the_prediction(tmp_path):
    text, found = run(tmp_path, [
        ("VREF   osc_ref  0 PULSE(0 1.2 28.2u 1n 1n 0.7u 1.4u)",
         "VREF   osc_ref  0 PULSE(0 1.2 28.2u 1n 1n 0.35u 0.7u)")])
    assert not errors(text)
    assert found["predicted"] == pytest.approx(64 / 0.7, abs=1e-3)
    assert found["code_error"] == pytest.approx(46 - 64 / 0.7, abs=1e-3)


# ------------------------------------------------------------------------------
# Sequences that did not happen as planned
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, reason", [
    # pd low until 1 us, after reset
    ("VPD    pd       0 PWL(0 1.2 ",
     "VPD    pd       0 PWL(0 0 1u 0 1.001u 1.2 ", "pd was not high from reset"),
    # run one clock period early, 511 periods after pd fell
    ("VRUN   run      0 PWL(0 0 27.663u 0 27.664u 1.2",
     "VRUN   run      0 PWL(0 0 27.613u 0 27.614u 1.2", "run rose 511 clock periods"),
    # gate of 63 PTAT periods
    ("1.2 96.005u 1.2 96.006u 0)", "1.2 95.005u 1.2 95.006u 0)", "the gate held 63 PTAT periods"),
    # no done, so no stop either
    ("VDONE  done     0 PWL(0 0 97.2u 0 97.201u 1.2)", "VDONE  done     0 0", "measure  done_at"),
    # pd left low after done
    ("0 97.2u 0 97.201u 1.2)\nVRUN", "0 97.2u 0 97.201u 0)\nVRUN", "pd was not high again"),
    # pd back high while run is still high
    ("0 97.2u 0 97.201u 1.2)\nVRUN", "0 60u 0 60.001u 1.2)\nVRUN", "pd and run were high together"),
])
def test_broken_sequence_fails(tmp_path, old, new, reason):
    text, found = run(tmp_path, [(old, new)])
    assert failed(text, found)
    assert any(reason in line for line in errors(text))


def test_missing_gate_fails(tmp_path):
    assert failed(*run(tmp_path, [
        ("VGATE  gate     0 PWL(0 0 32.005u 0 32.006u 1.2 96.005u 1.2 96.006u 0)\n", "")]))


def test_flat_oscillator_fails(tmp_path):
    assert failed(*run(tmp_path, [
        ("VPTAT  osc_ptat 0 PULSE(0 1.2 28u 1n 1n 0.5u 1u)", "VPTAT  osc_ptat 0 0")]))
