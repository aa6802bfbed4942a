# ==============================================================================
# test_ctrl_rtl.py    runs the pantherm_ctrl testbench in Icarus
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pantherm.model import ModelError, cell_models

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pantherm_ctrl.sv", ROOT / "tb" / "pantherm_ctrl_tb.sv"]


def kit_models():
    try:
        return cell_models()
    except ModelError as error:
        pytest.fail(str(error))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic testbench cannot run")
    return path


def test_testbench_passes(tmp_path):
    compiled = tmp_path / "pantherm_ctrl_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "pantherm_ctrl_tb", "-o", str(compiled), *map(str, SOURCES + kit_models())],
        capture_output=True, text=True, cwd=tmp_path,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    log = run.stdout + run.stderr
    failures = re.search(r"(?m)^failures = (\d+)$", log)
    checks = re.search(r"(?m)^checks = (\d+)$", log)

    assert failures is not None, log
    assert checks is not None and int(checks[1]) > 0, log
    assert int(failures[1]) == 0, log
    assert re.search(r"(?m)^PASS$", log), log
    assert run.returncode == 0, log


def test_cosim_top_compiles(tmp_path):
    sources = [ROOT / "rtl" / "pantherm_ctrl.sv", ROOT / "rtl" / "pantherm_ctrl_cosim.sv"]
    compiled = tmp_path / "pantherm_ctrl_cosim.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "pantherm_ctrl_cosim", "-o", str(compiled), *map(str, sources + kit_models())],
        capture_output=True, text=True, cwd=tmp_path,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert compiled.stat().st_size > 0
