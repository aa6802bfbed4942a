# ==============================================================================
# test_trim_block_bench.py    trim block deck on a known tap law
# ==============================================================================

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


STANDIN = (CASES / "trim_standin.spice").read_text()


def run_deck(tmp_path, text=STANDIN, **params):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so the trim block deck cannot run")
    if not (KIT / "models" / "cornerMOShv.lib").exists():
        pytest.fail(f"the IHP kit is not at {KIT}, so the trim block deck cannot run")

    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    (tmp_path / "trim.spice").write_text(text)

    options = tomllib.loads((ROOT / "signoff" / "trim.toml").read_text())["spice"]["options"]
    title, body = (ROOT / "benches" / "trim_block.sp").read_text().split("\n", 1)
    header = "\n".join([
        f".lib {KIT}/models/cornerMOShv.lib mos_tt",
        f".lib {KIT}/models/cornerHBT.lib hbt_typ",
        f".lib {KIT}/models/cornerRES.lib res_typ",
        f".option {options}",
        ".temp 27",
        ".param vdd=3.3",
        ".param vddd=1.2",
        ".include trim.spice",
    ])
    (tmp_path / "run.sp").write_text(f"{title}\n{header}\n{body}")
    (tmp_path / ".spiceinit").write_text(
        f"set ng_nomodcheck\nosdi {KIT}/osdi/psp103.osdi\nosdi {KIT}/osdi/r3_cmc.osdi\n")

    run = subprocess.run([ngspice, "-b", "run.sp"], capture_output=True, text=True, cwd=tmp_path,
                         timeout=300)
    log = run.stdout + run.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log)}
    return figures, log


# ------------------------------------------------------------------------------
# Known laws
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0.0015, 0.003])
def test_even_law_gives_its_step(tmp_path, step):
    figures, log = run_deck(tmp_path, step=step)
    assert figures["codes"] == 32, log
    assert figures["min_step_pct"] == pytest.approx(100 * step, rel=1e-3), log
    assert figures["max_step_pct"] == pytest.approx(100 * step, rel=1e-3), log
    assert figures["vptat16_v"] == pytest.approx(0.73, rel=1e-4), log


@pytest.mark.parametrize("odd", [5, 27])
def test_raised_code_gives_the_largest_and_smallest_step(tmp_path, odd):
    # code odd sits 0.1 % high, so its step up is 0.3 % and the next one 0.1 %
    figures, log = run_deck(tmp_path, step=0.002, odd=odd, extra=0.001)
    assert figures["max_step_pct"] == pytest.approx(0.2 + 0.1 * 1.002, rel=2e-3), log
    assert figures["min_step_pct"] == pytest.approx((1.002 / 1.001 - 1) * 100, rel=2e-3), log


@pytest.mark.parametrize("odd", [6, 26])
def test_lowered_code_gives_a_negative_step(tmp_path, odd):
    figures, log = run_deck(tmp_path, step=0.002, odd=odd, extra=-0.003)
    assert figures["min_step_pct"] == pytest.approx((1.002 * 0.997 - 1) * 100, rel=2e-3), log
    assert figures["max_step_pct"] == pytest.approx((1.002 / 0.997 - 1) * 100, rel=2e-3), log


def test_swapped_pins_step_down(tmp_path):
    swapped = STANDIN.replace("TRIM1 TRIM0\n", "TRIM0 TRIM1\n")
    assert swapped != STANDIN
    figures, log = run_deck(tmp_path, swapped)
    assert figures["min_step_pct"] < 0, log


# ------------------------------------------------------------------------------
# Missing or garbled block
# ------------------------------------------------------------------------------

def test_missing_block_prints_no_step(tmp_path):
    figures, log = run_deck(tmp_path, "")
    assert "min_step_pct" not in figures and "max_step_pct" not in figures, log


def test_dead_output_prints_no_step(tmp_path):
    dead = STANDIN.replace("RPTAT  tap  VPTAT 73k", "RPTAT  tap  VSS 73k")
    assert dead != STANDIN
    figures, log = run_deck(tmp_path, dead)
    assert "min_step_pct" not in figures and "max_step_pct" not in figures, log
