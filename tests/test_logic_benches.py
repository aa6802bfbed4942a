# ==============================================================================
# test_logic_benches.py    exit status of the logic bench commands
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(target, out, *settings):
    if shutil.which("make") is None or shutil.which("iverilog") is None:
        pytest.fail("make and iverilog are needed to run the logic benches")
    return subprocess.run(
        ["make", "-s", "-C", str(ROOT), target, f"SIGNOFF_DIR={out}", *settings],
        capture_output=True, text=True, timeout=300,
    )


def test_reset_test_prints_its_figure(tmp_path):
    run = make("reset-test", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "unknown_outputs = 0" in run.stdout.splitlines()


# A simulator that prints nothing must not pass for a bench with no failures.
@pytest.mark.parametrize("target", ["reset-test", "logic-bench"])
def test_missing_figure_line_fails(tmp_path, target):
    run = make(target, tmp_path, "VVP=true")
    assert run.returncode != 0
    assert "no " in run.stderr


@pytest.mark.parametrize("target", ["reset-test", "logic-bench"])
def test_simulator_failure_fails(tmp_path, target):
    run = make(target, tmp_path, "VVP=false")
    assert run.returncode != 0


@pytest.mark.parametrize("target", ["reset-test", "logic-bench"])
def test_compile_failure_fails(tmp_path, target):
    run = make(target, tmp_path, "IVERILOG=false")
    assert run.returncode != 0
