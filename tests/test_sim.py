# ==============================================================================
# test_sim.py    period deck pins and log figures
# ==============================================================================

import re

import pytest

from pantherm.sim import SimulationError, log_figures, period_deck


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
