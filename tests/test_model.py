# ==============================================================================
# test_model.py    model arithmetic, model runs and block decks
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import pantherm.block_runs as block_runs
from pantherm.block_runs import measure_strings, ramp_deck, string_deck
from pantherm.model import (ModelError, cell_models, code_reading_c, compile_model,
                            fit_half_law, fit_temperature, plusargs, read_code, resolution_c,
                            run_model, worst_error)
from pantherm.sim import SimulationError
from pantherm.trim import Design

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

DESIGN = Design(mu_target=0.7, step=0.0016584, delay_share=0.03, slope_c=430.0, offset_c=-276.0)

FIGURES = {"vptat": 0.6, "vref": 1.0, "a_ptat": 1e-6, "b_ptat": 0.0, "a_ref": 1e-6, "b_ref": 0.0}


# ------------------------------------------------------------------------------
# Half-period law
# ------------------------------------------------------------------------------

def test_half_law_known_line():
    slope, offset = 0.66e-6, 5e-9
    low = (0.73, slope * 0.73 + offset)
    high = (1.05, slope * 1.05 + offset)
    for first, second in ((low, high), (high, low)):
        a, b = fit_half_law(first, second)
        assert a == pytest.approx(slope, rel=1e-9)
        assert b == pytest.approx(offset, rel=1e-6)


def test_half_law_negative_offset():
    a, b = fit_half_law((0.6, 0.6e-6 - 4e-9), (1.0, 1.0e-6 - 4e-9))
    assert a == pytest.approx(1e-6) and b == pytest.approx(-4e-9, rel=1e-6)


@pytest.mark.parametrize("first, second", [
    ((0.73, 5e-7), (1.05, 4e-7)),          # falls as the input rises
    ((0.73, 5e-7), (0.735, 5.1e-7)),       # inputs too close
    ((0.73, -5e-7), (1.05, 7e-7)),         # negative half period
    ((0.73, math.nan), (1.05, 7e-7)),
    ((0.73, None), (1.05, 7e-7)),
    ((0.73, "5e-7"), (1.05, 7e-7)),
    ((0.73,), (1.05, 7e-7)),
])
def test_half_law_bad(first, second):
    with pytest.raises(ModelError):
        fit_half_law(first, second)


# ------------------------------------------------------------------------------
# Temperature law
# ------------------------------------------------------------------------------

def law(value, tc1, tc2, temp, ref=27):
    return value * (1 + tc1 * (temp - ref) + tc2 * (temp - ref) ** 2)


@pytest.mark.parametrize("order", [(-40, 27, 125), (125, -40, 27), (27, 125, -40)])
def test_temperature_law_known(order):
    points = [(temp, law(0.73, 3.3e-3, -2e-6, temp)) for temp in order]
    value, tc1, tc2 = fit_temperature(points, 27)
    assert value == pytest.approx(0.73, rel=1e-12)
    assert tc1 == pytest.approx(3.3e-3, rel=1e-9)
    assert tc2 == pytest.approx(-2e-6, rel=1e-6)


@pytest.mark.parametrize("points", [
    [(-40, 0.56), (125, 0.98)],
    [(-40, 0.56), (26, 0.73), (125, 0.98)],
    [(-40, 0.56), (27, 0.73), (27, 0.73)],
    [(-40, 0.56), (27, math.inf), (125, 0.98)],
    [(-40, 0.56), (27, 0.0), (125, 0.98)],
    [(-40, "0.56"), (27, 0.73), (125, 0.98)],
])
def test_temperature_law_bad(points):
    with pytest.raises(ModelError):
        fit_temperature(points, 27)


# ------------------------------------------------------------------------------
# Model output and readings
# ------------------------------------------------------------------------------

def test_read_code():
    assert read_code((CASES / "model_output.txt").read_text()) == 5755


@pytest.mark.parametrize("case", ["model_output_garbled.txt", "model_output_twice.txt",
                                  "model_output_none.txt"])
def test_read_code_bad(case):
    with pytest.raises(ModelError):
        read_code((CASES / case).read_text())


@pytest.mark.parametrize("text", ["code = 0\n", "code = 8191\n", "code = -12\n", "code = 5755.5\n"])
def test_read_code_out_of_range(text):
    with pytest.raises(ModelError):
        read_code(text)


def test_code_reading():
    assert code_reading_c(4096, DESIGN) == pytest.approx(430.0 * 0.5 - 276.0)
    assert code_reading_c(5734, DESIGN) - code_reading_c(5733, DESIGN) == pytest.approx(430.0 / 8192)
    with pytest.raises(ModelError):
        code_reading_c(4096.0, DESIGN)


def test_resolution():
    assert resolution_c((124, 6000), (126, 6038)) == pytest.approx(2 / 38)
    with pytest.raises(ModelError):
        resolution_c((126, 6038), (124, 6000))
    with pytest.raises(ModelError):
        resolution_c((124, 6038), (126, 6000))


def test_worst_error_both_orders():
    assert worst_error([(-40, -0.5), (125, 0.3)]) == (-40, -0.5)
    assert worst_error([(125, 0.3), (-40, -0.5)]) == (-40, -0.5)
    assert worst_error([(-40, 0.5), (125, -0.3)]) == (-40, 0.5)
    assert worst_error([(125, -0.3), (-40, 0.5)]) == (-40, 0.5)


@pytest.mark.parametrize("points", [[], [(27, math.nan)], [(27, "0.1")], [(27,)]])
def test_worst_error_bad(points):
    with pytest.raises(ModelError):
        worst_error(points)


def test_plusargs():
    arguments = plusargs(dict(FIGURES, vptat=0.730075), 125, 16, 0.0016584)
    assert "+trim_code=16" in arguments
    assert "+vptat=7.300750000e-01" in arguments
    assert "+temp_c=1.250000000e+02" in arguments and "+ref_temp_c=1.250000000e+02" in arguments
    assert "+trim_step=1.658400000e-03" in arguments


@pytest.mark.parametrize("figures, code", [
    ({name: value for name, value in FIGURES.items() if name != "b_ref"}, 16),
    (dict(FIGURES, c_ref=1.0), 16),
    (dict(FIGURES, vref=math.nan), 16),
    (FIGURES, 32),
    (FIGURES, 16.0),
])
def test_plusargs_bad(figures, code):
    with pytest.raises(ModelError):
        plusargs(figures, 27, code, 0.0016584)


# ------------------------------------------------------------------------------
# Full conversions of the model with pantherm_ctrl
# ------------------------------------------------------------------------------

# Without Icarus the fixture raises, so these tests fail rather than skip.
@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def test_conversion_ratio(image):
    assert abs(run_model(image, plusargs(FIGURES, 27, 16, 0.0)) - 0.6 * 8192) <= 1


def test_conversion_offsets(image):
    # (0.6 + 0.1) / (1.0 - 0.05) of full scale; swapped offsets would give 0.5/1.1
    figures = dict(FIGURES, b_ptat=0.1e-6, b_ref=-0.05e-6)
    assert abs(run_model(image, plusargs(figures, 27, 16, 0.0)) - 8192 * 0.7 / 0.95) <= 1


def test_conversion_trim_law(image):
    # four codes up at 1% a code: geometric 1.01**4, where a linear law gives 1.04
    code = run_model(image, plusargs(FIGURES, 27, 20, 0.01))
    assert abs(code - 8192 * 0.6 * 1.01 ** 4) <= 1
    assert abs(code - 8192 * 0.6 * 1.04) > 2


def test_conversion_temperature_law(image):
    # VPTAT 10% up 100 C above the reference, VREF 1% down
    figures = dict(FIGURES, vptat_tc1=1e-3, vref_tc1=-1e-4)
    code = run_model(image, plusargs(figures, 127, 16, 0.0, ref_temp_c=27))
    assert abs(code - 8192 * 0.66 / 0.99) <= 1


def test_conversion_bad_code(image):
    arguments = [argument for argument in plusargs(FIGURES, 27, 16, 0.0)
                 if not argument.startswith("+trim_code")] + ["+trim_code=40"]
    with pytest.raises(ModelError):
        run_model(image, arguments)


# ------------------------------------------------------------------------------
# Wake-up flag of the model
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def wake_figures(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model's wake-up test")
    image = tmp_path_factory.mktemp("wake") / "pantherm_model_wake_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "pantherm_model_wake_tb", "-o", str(image),
                            str(ROOT / "model" / "pantherm_model.sv"),
                            str(ROOT / "tb" / "pantherm_model_wake_tb.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", run.stdout)}


def test_run_before_wake_is_flagged(wake_figures):
    # 19 us after pd fell is early, 21 us is not
    assert wake_figures["early_flags"] == 1
    assert wake_figures["late_flags"] == 0


def test_run_with_pd_high_is_flagged(wake_figures):
    assert wake_figures["pd_high_flags"] == 1


def test_clocks_stop_with_pd(wake_figures):
    # 10 us of run gives about 10 PTAT and 7 VREF edges at the default figures
    assert 15 <= wake_figures["early_edges"] <= 19
    assert 15 <= wake_figures["late_edges"] <= 19
    assert wake_figures["pd_high_edges"] == 0
    assert wake_figures["pd_rise_edges"] == 0 and wake_figures["pd_rise_low"] == 1


def test_early_run_fails_the_model_run(tmp_path):
    # A host top whose wake-up wait is cut to 100 clocks must not give a code.
    source = (ROOT / "rtl" / "pantherm_ctrl.sv").read_text()
    short = source.replace("9'(WAKE - 1)", "9'd100")
    assert short != source
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pantherm_ctrl.sv").write_text(short)
    sources = [tmp_path / "rtl" / "pantherm_ctrl.sv", ROOT / "model" / "pantherm_model.sv",
               ROOT / "tb" / "pantherm_model_top.sv"]
    image = tmp_path / "top.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "pantherm_model_top", "-o", str(image)]
                           + [str(path) for path in sources + cell_models()],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    with pytest.raises(ModelError, match="run rose"):
        run_model(image, plusargs(FIGURES, 27, 16, 0.0))


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def test_ramp_deck_inputs():
    deck = ramp_deck("h.spice", "n.spice", 125, 3.6, 1.32, 16, 0.98, 1.05, "run.dat")
    assert re.search(r"^vinput_ptat input_ptat_source 0 0\.98", deck, re.M)
    assert re.search(r"^vinput_ref input_ref_source 0 1\.05", deck, re.M)
    assert re.search(r"^rinput_ptat input_ptat_source vptat 73k$", deck, re.M)
    assert re.search(r"^rinput_ref input_ref_source vref 39k$", deck, re.M)
    assert "xbandgap vdda vddd 0 0 vbp vbpc e3 bandgap" in deck
    assert re.search(r"^xramp vdda vddd 0 vbp vbpc vptat vref run ", deck, re.M)
    assert ".temp 125" in deck and ".param vdd=3.6" in deck and ".param vddd=1.32" in deck


def test_ramp_deck_trim_pins():
    deck = ramp_deck("h.spice", "n.spice", 27, 3.3, 1.2, 19, 0.73, 1.05, "run.dat")
    levels = {int(bit): level for bit, level in re.findall(r"^vtrim(\d) \S+ 0 \{(\w+)\}", deck, re.M)}
    assert levels == {4: "vddd", 3: "0", 2: "0", 1: "vddd", 0: "vddd"}


@pytest.mark.parametrize("inputs, code", [((0.1, 1.05), 16), ((0.73, 2.0), 16), ((0.73, 1.05), 32)])
def test_ramp_deck_bad(inputs, code):
    with pytest.raises(ValueError):
        ramp_deck("h.spice", "n.spice", 27, 3.3, 1.2, code, *inputs, "run.dat")


def test_string_deck_stops_converters():
    deck = string_deck("h.spice", "n.spice", -40, 3.0, 1.08, 16)
    assert re.search(r"^vrun run 0 0$", deck, re.M) and "\nop\n" in deck


def fake_ngspice(text):
    def run(deck, folder, name):
        log = Path(folder) / f"{name}.log"
        log.write_text(text)
        return log
    return run


def test_strings_read(monkeypatch, tmp_path):
    monkeypatch.setattr(block_runs, "run_ngspice", fake_ngspice("vptat = 0.730075\nvref = 1.05193\n"))
    assert measure_strings("h", "n", tmp_path, "s", 27, 3.3, 1.2, 16) == {"vptat": 0.730075,
                                                                        "vref": 1.05193}


@pytest.mark.parametrize("text", [
    "vptat = 0.73\n",
    "vptat = 0.73\nvref = nope\n",
    "Note: Transient op started\nvptat = 0.73\nvref = 1.05\n",
])
def test_strings_bad(monkeypatch, tmp_path, text):
    monkeypatch.setattr(block_runs, "run_ngspice", fake_ngspice(text))
    with pytest.raises(SimulationError):
        measure_strings("h", "n", tmp_path, "s", 27, 3.3, 1.2, 16)


# ------------------------------------------------------------------------------
# Model figures from the block runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nice", [None, 19])
def test_block_figures_fit_each_converter(monkeypatch, tmp_path, nice):
    laws = {"ptat": (0.70e-6, 6e-9), "ref": (0.60e-6, -2e-9)}
    priorities = []

    def halves(header, netlist, folder, name, temp, vdd, vddd, code, input_ptat, input_ref,
               nice=0):
        priorities.append(nice)
        return tuple(laws[which][0] * value + laws[which][1]
                     for which, value in (("ptat", input_ptat), ("ref", input_ref)))

    monkeypatch.setattr(block_runs, "measure_strings",
                        lambda *arguments: {"vptat": 0.73, "vref": 1.05})
    monkeypatch.setattr(block_runs, "measure_half_periods", halves)
    figures = block_runs.block_figures("h", "n", tmp_path, 27, 3.3, 1.2, 16, nice=nice)
    assert figures["vptat"] == 0.73 and figures["vref"] == 1.05
    assert figures["a_ptat"] == pytest.approx(0.70e-6) and figures["b_ptat"] == pytest.approx(6e-9)
    assert figures["a_ref"] == pytest.approx(0.60e-6) and figures["b_ref"] == pytest.approx(-2e-9)
    assert priorities == [nice or 0] * 2