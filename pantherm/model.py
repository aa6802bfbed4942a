# ==============================================================================
# model.py    real-number model runs and their arithmetic
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from pantherm.trim import FULL_SCALE, reading_c

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pantherm_ctrl.sv",
           ROOT / "model" / "pantherm_model.sv",
           ROOT / "tb" / "pantherm_model_top.sv"]
TOP     = "pantherm_model_top"

# kit models of the standard cells that pantherm_ctrl instantiates
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# plusargs of pantherm_model, in the order written
FIGURES = ("vptat", "vref", "a_ptat", "b_ptat", "a_ref", "b_ref")
COEFFICIENTS = tuple(f"{name}_{order}" for name in FIGURES for order in ("tc1", "tc2"))


class ModelError(RuntimeError):
    pass


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ------------------------------------------------------------------------------
# Half-period law
# ------------------------------------------------------------------------------

def fit_half_law(first, second):
    """a and b of t = a*V + b through two (V, t) points of one converter."""
    for point in (first, second):
        if len(point) != 2 or not all(_finite(value) for value in point):
            raise ModelError(f"point {point!r} is not a pair of finite numbers")
        if point[1] <= 0:
            raise ModelError(f"half period {point[1]!r} s is not positive")
    (v1, t1), (v2, t2) = first, second
    if abs(v1 - v2) < 0.01:
        raise ModelError(f"inputs {v1} V and {v2} V are too close to fit a slope")
    slope = (t1 - t2) / (v1 - v2)
    if slope <= 0:
        raise ModelError(f"half period falls as the input rises ({slope:g} s/V)")
    return slope, t1 - slope * v1


# ------------------------------------------------------------------------------
# Temperature law
# ------------------------------------------------------------------------------

def fit_temperature(points, ref_temp):
    """Value at ref_temp and tc1, tc2 of X(T) = X*(1 + tc1*d + tc2*d**2), d = T - ref_temp.

    points holds three (temperature, value) pairs, one at ref_temp, and the
    quadratic passes through all three.
    """
    if len(points) != 3:
        raise ModelError(f"{len(points)} temperature points, three needed")
    for point in points:
        if len(point) != 2 or not all(_finite(value) for value in point):
            raise ModelError(f"point {point!r} is not a pair of finite numbers")
    temps = [temp for temp, _ in points]
    if len(set(temps)) != 3:
        raise ModelError(f"temperatures {temps} are not three different ones")
    at_ref = [value for temp, value in points if temp == ref_temp]
    if len(at_ref) != 1 or at_ref[0] == 0:
        raise ModelError(f"no non-zero value at the reference temperature {ref_temp}")
    centre = at_ref[0]
    (d1, y1), (d2, y2) = [(temp - ref_temp, value / centre - 1)
                          for temp, value in points if temp != ref_temp]
    tc2 = (y1 / d1 - y2 / d2) / (d1 - d2)
    tc1 = y1 / d1 - tc2 * d1
    return centre, tc1, tc2


# ------------------------------------------------------------------------------
# Running the model
# ------------------------------------------------------------------------------

def plusargs(figures, temp_c, trim_code, step, ref_temp_c=None):
    """Plusargs of pantherm_model; figures holds FIGURES and may hold COEFFICIENTS."""
    missing = [name for name in FIGURES if name not in figures]
    unknown = [name for name in figures if name not in FIGURES + COEFFICIENTS]
    if missing or unknown:
        raise ModelError(f"model figures: missing {missing}, unknown {unknown}")
    if isinstance(trim_code, bool) or not isinstance(trim_code, int) or not 0 <= trim_code < 32:
        raise ModelError(f"trim code {trim_code!r} is not one of 0 to 31")
    values = dict(figures, temp_c=temp_c, trim_step=step,
                  ref_temp_c=temp_c if ref_temp_c is None else ref_temp_c)
    for name, value in values.items():
        if not _finite(value):
            raise ModelError(f"model figure {name} = {value!r} is not a finite number")
    return [f"+{name}={value:.9e}" for name, value in values.items()] + [f"+trim_code={trim_code}"]


def cell_models():
    """Paths of the kit's Verilog models of the standard cells."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ModelError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError(f"kit cell models missing: {', '.join(missing)}")
    return paths


def compile_model(folder):
    """Icarus image of the host top, written into folder."""
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not installed")
    image = Path(folder) / "pantherm_model_top.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
                            + [str(source) for source in SOURCES + cell_models()],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def read_code(text):
    """13-bit code of the line 'code = N', which must be there exactly once."""
    found = re.findall(r"^code = (.*)$", text, re.M)
    if len(found) != 1:
        raise ModelError(f"{len(found)} code lines in the model's output, one expected")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise ModelError(f"code {found[0].strip()!r} is not a whole number")
    code = int(found[0])
    if not 0 < code < FULL_SCALE - 1:
        raise ModelError(f"code {code} is empty or saturated")
    return code


def run_model(image, arguments):
    """Code of one full conversion."""
    if shutil.which("vvp") is None:
        raise ModelError("vvp is not installed")
    result = subprocess.run(["vvp", "-n", str(image)] + list(arguments),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper() or "ERROR" in output.upper():
        raise ModelError(f"model run failed ({result.returncode}):\n{output}")
    return read_code(output)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def code_reading_c(code, design):
    """Temperature read from a 13-bit code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise ModelError(f"code {code!r} is not an integer")
    return reading_c(code / FULL_SCALE, design)


def resolution_c(low, high):
    """Temperature a count from two (temperature, code) points of the model."""
    (temp_low, code_low), (temp_high, code_high) = low, high
    if not temp_high > temp_low:
        raise ModelError(f"temperatures {temp_low} and {temp_high} C do not rise")
    if not code_high > code_low:
        raise ModelError(f"codes {code_low} and {code_high} do not rise with temperature")
    return (temp_high - temp_low) / (code_high - code_low)


def worst_error(points):
    """(temperature, error) pair whose error is largest in size, sign kept."""
    points = list(points)
    if not points:
        raise ModelError("no points to pick a worst error from")
    for point in points:
        if len(point) != 2 or not all(_finite(value) for value in point):
            raise ModelError(f"point {point!r} is not a pair of finite numbers")
    return max(points, key=lambda point: abs(point[1]))
