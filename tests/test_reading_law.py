# ==============================================================================
# test_reading_law.py    corrected reading law and host reading
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from pantherm.reading import main, parse_result, temperature_c
from pantherm.trim import Correction, Design, TrimError, corrected_c, reading_c

ROOT = Path(__file__).resolve().parent.parent

# known quadratic part, T = -280 + 400 mu + 32 mu^2, and a line beside it
PART   = Correction(c0=-280.0, c1=400.0, c2=32.0)
LINE   = Design(mu_target=0.70, step=0.00167, delay_share=0.012, slope_c=430.0, offset_c=-273.0)
KNOWN  = [(4096, -72.0), (6144, 38.0), (7168, 94.5)]
WRONG  = "corrected law misreads the known quadratic part"


# ------------------------------------------------------------------------------
# Known part
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("result, temp", KNOWN)
def test_corrected_law_on_known_part(result, temp):
    assert corrected_c(result / 8192, PART) == pytest.approx(temp, abs=1e-9), WRONG


@pytest.mark.parametrize("result, temp", KNOWN)
def test_host_reading_of_known_part(result, temp, capsys):
    assert main([str(result)], design=LINE, correction=PART) == 0
    assert float(capsys.readouterr().out) == pytest.approx(temp, abs=0.005), WRONG


def test_line_option_reads_the_line(capsys):
    assert main(["6144", "--line"], design=LINE, correction=PART) == 0
    assert float(capsys.readouterr().out) == pytest.approx(49.5, abs=0.005)
    assert temperature_c("6144", LINE, PART, line=True) == pytest.approx(reading_c(0.75, LINE))


def test_fitted_laws_agree_over_the_range():
    from pantherm.constants import CORRECTION, DESIGN
    # results of the typical part from -40 to 125 C; both laws are fitted to the
    # same runs, so they part by at most the sum of their worst errors there
    for result in range(4505, 7646, 5):
        mu = result / 8192
        assert abs(corrected_c(mu, CORRECTION) - reading_c(mu, DESIGN)) < 0.5


# ------------------------------------------------------------------------------
# Bad results
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["", " ", "seven", "57x2", "5762.0", "0x1f", "1e3", "5 762"])
def test_garbled_result(text, capsys):
    assert main([text], design=LINE, correction=PART) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and "not a decimal integer" in captured.err


@pytest.mark.parametrize("text, says", [
    ("0", "empty"), ("8191", "saturated"),
    ("8192", "13-bit"), ("-1", "13-bit"), ("100000", "13-bit"),
])
def test_result_out_of_range(text, says, capsys):
    assert main([text], design=LINE, correction=PART) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and says in captured.err
    with pytest.raises(TrimError):
        parse_result(text)


def test_module_entry():
    command = [sys.executable, "-m", "pantherm.reading"]
    good = subprocess.run(command + ["5762"], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and -10 < float(good.stdout) < 60
    bad = subprocess.run(command + ["8192"], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 2 and bad.stdout == "" and bad.stderr.count("\n") == 1


@pytest.mark.parametrize("constants", [
    (math.nan, 400.0, 32.0), (-280.0, math.inf, 32.0), (-280.0, 400.0, True),
    (-280.0, 400.0, "32"), (-280.0, -400.0, 0.0), (-280.0, 400.0, -250.0),
])
def test_bad_correction_constants(constants):
    with pytest.raises(TrimError):
        Correction(*constants)
