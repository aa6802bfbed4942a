# ==============================================================================
# test_power_down_benches.py    power-down decks on known stand-ins
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

VDD = 3.3
VDDD = 1.2
PD_FALL = 1.0005e-6
SUPPLY_OHMS = 10


def run_deck(tmp_path, deck, case, config="pantherm", drop=None, **params):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so the power-down decks cannot run")
    if not (KIT / "models" / "cornerMOShv.lib").exists():
        pytest.fail(f"the IHP kit is not at {KIT}, so the power-down decks cannot run")

    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    if drop:
        text, count = re.subn(rf"(?m)^{drop}\b.*$", "", text)
        assert count == 1, drop
    standin = tmp_path / case
    standin.write_text(text)

    options = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())["spice"]["options"]
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    macro = "$ROOT/blocks/pantherm_analog.spice"
    lines = [
        f".lib {KIT}/models/cornerMOShv.lib mos_tt",
        f".option {options}",
        ".temp 27",
        f".param vdd={VDD}",
        f".param vddd={VDDD}",
    ]
    if macro in body:
        body = body.replace(macro, str(standin))
    else:
        lines.append(f".include {standin}")
    body = "\n".join(lines) + "\n" + body
    (tmp_path / "run.sp").write_text(f"{title}\n{body}")
    (tmp_path / ".spiceinit").write_text(
        f"set ng_nomodcheck\nset numdgt=10\nosdi {KIT}/osdi/psp103.osdi\n"
    )

    run = subprocess.run([ngspice, "-b", "run.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    log = run.stdout + run.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log)}
    return figures, log


def settle(tau):
    return tau * math.log(100)


# ------------------------------------------------------------------------------
# Wake-up time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_wake_time_of_known_rc(tmp_path, tau):
    figures, log = run_deck(tmp_path, "wake_time.sp", "wake_standin.spice", tau=f"{tau:g}")
    assert figures["wake_us"] == pytest.approx(1e6 * settle(tau), abs=0.02), log
    assert figures["vref_final_v"] == pytest.approx(1.05, abs=1e-4), log


def test_wake_time_from_above(tmp_path):
    figures, log = run_deck(tmp_path, "wake_time.sp", "wake_standin.spice", vref_sleep=2.1, tau="1u")
    assert figures["wake_us"] == pytest.approx(1e6 * settle(1e-6), abs=0.02), log


def test_wake_time_takes_the_last_excursion(tmp_path):
    figures, log = run_deck(tmp_path, "wake_time.sp", "wake_standin.spice",
                            tau="1u", bump_height=0.5, bump_start="30u", bump_end="31u")
    excursion = 0.5 * (1 - math.exp(-1))
    last = 31e-6 + 1e-6 * math.log(excursion / (0.01 * 1.05))
    assert figures["wake_us"] == pytest.approx(1e6 * (last - PD_FALL), abs=0.02), log


def test_wake_time_needs_a_working_vref(tmp_path):
    figures, log = run_deck(tmp_path, "wake_time.sp", "wake_standin.spice", vref_final=0.5)
    assert "wake_us" not in figures, log
    assert "no wake time" in log, log


def test_wake_time_needs_the_injector_off(tmp_path):
    figures, log = run_deck(tmp_path, "wake_time.sp", "wake_standin.spice", kick_gate=0)
    assert figures["startup_off_ua"] > 1, log
    assert "wake_us" not in figures, log


def test_wake_time_without_the_injector_fails(tmp_path):
    figures, log = run_deck(tmp_path, "wake_time.sp", "wake_standin.spice", drop="XBG")
    assert "wake_us" not in figures, log
    assert re.search(r"(?mi)^error", log), log


# ------------------------------------------------------------------------------
# Power-down current of the macro
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("leak", [1e6, 2e6])
def test_pd_current_of_known_leak(tmp_path, leak):
    figures, log = run_deck(tmp_path, "pd_current.sp", "pd_standin.spice", leak=f"{leak:g}")
    assert figures["pd_ua"] == pytest.approx(1e6 * VDD / (leak + SUPPLY_OHMS), rel=2e-3), log
    assert figures["o2p_drop_v"] == pytest.approx(0, abs=1e-3), log
    assert figures["vbn_v"] == pytest.approx(0, abs=1e-3), log


def test_pd_current_shows_a_floating_node(tmp_path):
    figures, log = run_deck(tmp_path, "pd_current.sp", "pd_standin.spice", float_pull="1e15")
    held = 1e6 * VDD / (1e6 + SUPPLY_OHMS)
    crossbar = 1e6 * 1e-6 * VDD / 2
    assert figures["pd_ua"] == pytest.approx(held + crossbar, rel=1e-2), log
    assert figures["o2r_drop_v"] == pytest.approx(VDD / 2, abs=0.01), log


def test_pd_current_without_a_held_node_fails(tmp_path):
    figures, log = run_deck(tmp_path, "pd_current.sp", "pd_standin.spice", drop="XRAMP")
    assert "pd_ua" not in figures, log
    assert re.search(r"(?mi)error", log), log


# ------------------------------------------------------------------------------
# Power-down current of ramp_pair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("leak", [1e6, 2e6])
def test_ramp_pair_pd_of_known_leak(tmp_path, leak):
    figures, log = run_deck(tmp_path, "ramp_pair_pd.sp", "ramp_pair_pd_standin.spice",
                            config="ramp_pair", leak=f"{leak:g}")
    assert figures["pd_ua"] == pytest.approx(1e6 * VDD / (leak + 1), rel=2e-3), log


def test_ramp_pair_pd_shows_a_floating_o2(tmp_path):
    figures, log = run_deck(tmp_path, "ramp_pair_pd.sp", "ramp_pair_pd_standin.spice",
                            config="ramp_pair", float_pull="1e15")
    held = 1e6 * VDD / (1e6 + 1)
    crossbar = 1e6 * 1e-6 * VDD / 2
    assert figures["pd_ua"] == pytest.approx(held + crossbar, rel=1e-2), log
    assert figures["o2r_drop_v"] == pytest.approx(VDD / 2, abs=0.01), log


def test_ramp_pair_pd_without_o2_fails(tmp_path):
    figures, log = run_deck(tmp_path, "ramp_pair_pd.sp", "ramp_pair_pd_standin.spice",
                            config="ramp_pair", drop="XCONVR")
    assert "pd_ua" not in figures, log
    assert re.search(r"(?mi)error", log), log
