# ==============================================================================
# test_osc_bench.py    osc bench measurement on known oscillators
# ==============================================================================

import re
from pathlib import Path

import pytest

from deck_runs import edited, run_deck

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "osc.sp"
CASE  = ROOT / "tests" / "cases" / "osc_known.sp"

TP0, TP31, TR0, TR31 = 0.9e-6, 0.95e-6, 1.7e-6, 1.75e-6
VPTAT0, VPTAT31 = 0.55 * 0.9995, 0.58 * 0.9995


def run(tmp_path, changes=()):
    (tmp_path / "known.sp").write_text(edited(CASE.read_text(), changes))
    bench = BENCH.read_text()
    include = ".include $ROOT/blocks/pantherm_analog.spice"
    assert include in bench
    title, body = bench.split("\n", 1)
    deck = tmp_path / "osc.sp"
    deck.write_text(f"{title}\n.param vdd=3.3\n.param vddd=1.2\n"
                    + body.replace(include, f".include {tmp_path / 'known.sp'}"))
    return run_deck(deck, tmp_path)


def test_known_oscillators(tmp_path):
    text, found = run(tmp_path)
    assert not re.search(r"^\s*error", text, re.I | re.M), text
    assert found["tp0_ns"] == pytest.approx(TP0 * 1e9, abs=0.05)
    assert found["tr0_ns"] == pytest.approx(TR0 * 1e9, abs=0.05)
    assert found["tp31_ns"] == pytest.approx(TP31 * 1e9, abs=0.05)
    assert found["tr31_ns"] == pytest.approx(TR31 * 1e9, abs=0.05)
    assert found["vref_v"] == pytest.approx(1.05, abs=1e-4)
    assert found["vref31_v"] == pytest.approx(1.06, abs=1e-4)
    assert found["fmax_mhz"] == pytest.approx(1e-6 / TP0, rel=1e-4)
    assert found["mu_max"] == pytest.approx(TP31 / TR31, rel=1e-4)
    assert found["mu_min"] == pytest.approx(TP0 / TR0, rel=1e-4)
    assert found["vptat_kick_pct"] == pytest.approx(-0.05, abs=1e-4)
    slope = (TP31 - TP0) / 2 / (VPTAT31 - VPTAT0)
    assert found["slope_ns_v"] == pytest.approx(slope * 1e9, rel=2e-3)
    assert found["delay_ns"] == pytest.approx((TP0 / 2 - slope * VPTAT0) * 1e9, abs=0.5)


def test_fastest_clock_is_the_reference_when_it_leads(tmp_path):
    text, found = run(tmp_path, [("PULSE(0 {vddd} 150n 1n 1n 849n 1.7u)",
                                  "PULSE(0 {vddd} 150n 1n 1n 399n 0.8u)")])
    assert found["fmax_mhz"] == pytest.approx(1e-6 / 0.8e-6, rel=1e-4)
    assert found["mu_min"] == pytest.approx(TP0 / 0.8e-6, rel=1e-4)
    assert found["mu_max"] == pytest.approx(TP31 / TR31, rel=1e-4)


def test_fastest_clock_is_the_code_31_reference_when_it_leads(tmp_path):
    text, found = run(tmp_path, [("PULSE(0 {vddd} 150n 1n 1n 874n 1.75u)",
                                  "PULSE(0 {vddd} 150n 1n 1n 374n 0.75u)")])
    assert found["fmax_mhz"] == pytest.approx(1e-6 / 0.75e-6, rel=1e-4)
    assert found["mu_max"] == pytest.approx(TP31 / 0.75e-6, rel=1e-4)
    assert found["mu_min"] == pytest.approx(TP0 / TR0, rel=1e-4)


# An error line voids the run in the sign-off, whatever else is printed.
@pytest.mark.parametrize("source, lost", [
    ("VCLKR  refa    VSS PULSE(0 {vddd} 150n 1n 1n 849n 1.7u)", ("mu_min", "tr0_ns")),
    ("VCLKRS refb    VSS PULSE(0 {vddd} 150n 1n 1n 874n 1.75u)", ("mu_max", "tr31_ns")),
], ids=["code_0_reference", "code_31_reference"])
def test_stopped_clock_voids_the_run(tmp_path, source, lost):
    stopped = source.split("PULSE")[0] + "0"
    text, found = run(tmp_path, [(source, stopped)])
    assert re.search(r"^\s*error", text, re.I | re.M)
    assert not set(lost) & set(found)


def test_short_code_31_run_voids_the_run(tmp_path):
    text, found = run(tmp_path, [("VSLOW  slow    VSS PULSE(0 {vddd} 100n 1n 1n 474n 0.95u)",
                                  "VSLOW  slow    VSS PULSE(0 {vddd} 100n 1n 1n 2.4u 4.8u)")])
    assert re.search(r"^\s*error", text, re.I | re.M)
    assert "mu_max" not in found
