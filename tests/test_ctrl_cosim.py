# ==============================================================================
# test_ctrl_cosim.py    compiled logic with its clock gates in d_cosim
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pantherm.model import ModelError, cell_models

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).resolve().parent / "cases" / "ctrl_cosim.sp"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the d_cosim test cannot run")
    return path


def test_wake_up_wait_in_cosim(tmp_path):
    try:
        models = cell_models()
    except ModelError as error:
        pytest.fail(str(error))
    image = tmp_path / "pantherm_ctrl_cosim.vvp"
    sources = [ROOT / "rtl" / "pantherm_ctrl.sv", *models, ROOT / "rtl" / "pantherm_ctrl_cosim.sv"]
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "pantherm_ctrl_cosim", "-o", str(image)]
                           + [str(path) for path in sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    deck = tmp_path / "ctrl_cosim.sp"
    deck.write_text(DECK.read_text().replace('"IMAGE"', f'"{image}"'))
    run = subprocess.run([tool("ngspice"), "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    log = run.stdout + run.stderr
    found = dict(re.findall(rf"(?m)^(pd_high|pd_fall|run_rise|busy_rise) = ({NUMBER})", log))
    assert run.returncode == 0 and len(found) == 4, log
    times = {name: float(value) for name, value in found.items()}

    # pd is high after reset and falls with busy on the edge that takes start
    assert times["pd_high"] == pytest.approx(1.2, abs=0.01)
    assert times["pd_fall"] == pytest.approx(1.0255e-6, abs=2e-9)
    assert times["busy_rise"] == pytest.approx(times["pd_fall"], abs=2e-9)

    # run rises 512 clk periods of 50 ns later
    assert times["run_rise"] - times["pd_fall"] == pytest.approx(25.6e-6, abs=5e-9)
