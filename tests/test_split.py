# ==============================================================================
# test_split.py    post-trim split by source
# ==============================================================================

import math
from pathlib import Path

import pytest

from scripts import load

from pantherm.split import (SplitError, comparator_devices, corner_with, device_widths, mean_over,
                            mismatch_header, mismatch_only, ngspice_figures, read_corners,
                            ratio_at, sigma, sigma_uncertainty, trim_and_read)
from pantherm.trim import Design

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
DESIGN = Design(mu_target=0.70, step=0.00167, delay_share=0.03, slope_c=430.0, offset_c=-274.0)
VREF   = 1.05
POINTS = {"soak": 27, "cold": -40, "hot": 125}


def part(scale=1.0, offset=0.0):
    """Tap voltages of a part whose VPTAT at code 16 is scale times PTAT plus offset."""
    centre = (DESIGN.mu_target * (1 + DESIGN.delay_share) - DESIGN.delay_share) * VREF
    sample = {}
    for point, temp in POINTS.items():
        vptat = scale * centre * (temp + 273.15) / 300.15 + offset
        sample[point] = {"vref": VREF,
                         "taps": [vptat * (1 + DESIGN.step) ** (code - 16) for code in range(32)]}
    return sample


# ------------------------------------------------------------------------------
# Trim and reading
# ------------------------------------------------------------------------------

def test_vref_string_taps_follow_the_code():
    taps = [0.7 * 1.002 ** code for code in range(32)]
    string = [1.0 * 1.001 ** code for code in range(32)]
    assert ratio_at(taps, string, 16) == pytest.approx(0.7 * (1.002 / 1.001) ** 16, rel=1e-12)
    assert ratio_at(taps, string, 10.5) == pytest.approx(0.7 * (1.002 / 1.001) ** 10.5, rel=1e-12)
    assert ratio_at(taps, 1.0, 16) == pytest.approx(0.7 * 1.002 ** 16, rel=1e-12)
    with pytest.raises(SplitError):
        ratio_at(taps, string[:31], 16)
    with pytest.raises(SplitError):
        ratio_at(taps, string[:31] + [-1.0], 16)


def test_typical_part_keeps_code_16():
    read = trim_and_read(part(), DESIGN)
    assert read["code"] == 16
    assert read["exact_code"] == pytest.approx(16, abs=1e-9)
    assert read["untrimmed_c"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale", [0.99, 1.012])
def test_scale_error_is_trimmed_out(scale):
    typical = trim_and_read(part(), DESIGN)
    read = trim_and_read(part(scale=scale), DESIGN)
    assert read["exact_code"] == pytest.approx(16 - math.log(scale) / math.log1p(DESIGN.step))
    for end in ("cold", "hot"):
        assert read[f"exact_{end}_c"] == pytest.approx(typical[f"exact_{end}_c"], abs=1e-9)


@pytest.mark.parametrize("offset", [0.005, -0.003])
def test_offset_leaves_known_residual(offset):
    typical = trim_and_read(part(), DESIGN)
    read = trim_and_read(part(offset=offset), DESIGN)
    vptat = {point: part()[point]["taps"][16] for point in POINTS}
    for end in ("cold", "hot"):
        ratio = offset * (vptat["soak"] - vptat[end]) / ((vptat["soak"] + offset) * VREF)
        expected = DESIGN.slope_c * ratio / (1 + DESIGN.delay_share)
        assert read[f"exact_{end}_c"] - typical[f"exact_{end}_c"] == pytest.approx(expected, rel=1e-6)
    # a positive offset reads high in the cold and low in the heat
    sign = 1 if offset > 0 else -1
    assert sign * (read["exact_cold_c"] - typical["exact_cold_c"]) > 0.05
    assert sign * (read["exact_hot_c"] - typical["exact_hot_c"]) < -0.05


def test_quantisation_within_half_a_code():
    read = trim_and_read(part(scale=1.0 + 0.5 * DESIGN.step), DESIGN)
    assert abs(read["exact_code"] - 15.5) < 0.01
    for end, temp in (("cold", -40), ("hot", 125)):
        ratio = part()[end]["taps"][16] / VREF
        half_code = 0.5 * DESIGN.step * DESIGN.slope_c * ratio / (1 + DESIGN.delay_share)
        quant = read[f"error_{end}_c"] - read[f"exact_{end}_c"]
        assert 0.9 * half_code < abs(quant) < 1.01 * half_code


def test_garbled_samples_fail():
    short = part()
    short["hot"]["taps"] = short["hot"]["taps"][:31]
    with pytest.raises(SplitError):
        trim_and_read(short, DESIGN)
    missing = part()
    del missing["cold"]
    with pytest.raises(SplitError):
        trim_and_read(missing, DESIGN)
    negative = part()
    negative["soak"]["vref"] = -1.05
    with pytest.raises(SplitError):
        trim_and_read(negative, DESIGN)


# ------------------------------------------------------------------------------
# Statistics and logs
# ------------------------------------------------------------------------------

def test_sigma_known_answer():
    assert sigma([1, 2, 3, 4]) == pytest.approx(1.2909944)
    assert sigma([4, 3, 2, 1]) == pytest.approx(1.2909944)
    assert sigma_uncertainty(24) == pytest.approx(0.1474, abs=1e-4)
    with pytest.raises(SplitError):
        sigma([1.0])
    with pytest.raises(SplitError):
        sigma([1.0, float("nan")])


def test_mean_over_ramp():
    time, value = [0, 1, 2, 3], [0, 1, 2, 3]
    assert mean_over(time, value, 1) == pytest.approx(2.0)
    assert mean_over(time, value, 0.5) == pytest.approx(1.75)
    with pytest.raises(SplitError):
        mean_over(time, value, 3)


def test_ngspice_figures():
    text = (CASES / "split_op.log").read_text()
    assert ngspice_figures(text, ["soak_vref", "soak_t16"]) == {"soak_vref": 1.05193,
                                                                "soak_t16": 0.730138}
    with pytest.raises(SplitError):
        ngspice_figures(text, ["soak_vref", "hot_vref"])
    with pytest.raises(SplitError):
        ngspice_figures(text + "soak_vref = 1.0\n", ["soak_vref"])
    with pytest.raises(SplitError):
        ngspice_figures((CASES / "split_op_garbled.log").read_text(), ["soak_vref", "soak_t16"])


# ------------------------------------------------------------------------------
# Netlists, corners and headers
# ------------------------------------------------------------------------------

def test_mismatch_only_switches_the_rest():
    text = ("* comment\n"
            "XQ1_01 VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0\n"
            "XMP1 P1 VBP VDDA VDDA sg13_hv_pmos w=64u l=16u ng=8\n"
            "CW1 VBP VSS 10f\n")
    out = mismatch_only(text, lambda name, model: model == "npn13G2").splitlines()
    assert out[0] == "* comment"
    assert out[1].endswith("selft=0")
    assert out[2].endswith("ng=8 mm_ok=0")
    assert out[3] == "CW1 VBP VSS 10f"
    with pytest.raises(SplitError):
        mismatch_only("XR1 A B VSS rppd w=1u l=2u mm_ok=1\n", lambda name, model: False)


def test_comparator_devices_by_net():
    text = (CASES / "split_extracted.spice").read_text()
    chosen = comparator_devices(text, prefixes=("xconvp_xcmp_",))
    assert chosen == {"X0", "X1", "X2", "X3", "X5"}
    schematic = device_widths((CASES / "split_comparator.spice").read_text())
    assert device_widths(text, chosen) == schematic
    with pytest.raises(SplitError):
        comparator_devices("* nothing\n.subckt empty A\n.ends\n")


def test_real_extraction_holds_both_comparators():
    extracted = ROOT / "build" / "extracted" / "ramp_pair.spice"
    if not extracted.exists():
        pytest.fail("no build/extracted/ramp_pair.spice; run make extract")
    text = extracted.read_text()
    schematic = device_widths((ROOT / "blocks" / "comparator.spice").read_text())
    assert device_widths(text, comparator_devices(text)) == {key: 2 * width
                                                             for key, width in schematic.items()}


def test_corners_from_limits():
    corners = read_corners(ROOT / "signoff" / "pantherm.limits.toml")
    assert corners["ss_cold"] == {"process": "ss", "vdd": 3.0, "vddd": 1.08,
                                  "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    assert corners["ff_hot"]["res"] == "bcs" and corners["ff_hot"]["vdd"] == 3.6
    assert corners["tt"]["hbt"] == "typ"
    with pytest.raises(SplitError):
        read_corners(CASES / "split_corners_garbled.toml")
    with pytest.raises(SplitError):
        read_corners(CASES / "no_such_file.toml")


def test_corner_with_one_setting_changed():
    tt = read_corners(ROOT / "signoff" / "pantherm.limits.toml")["tt"]
    hbt = corner_with(tt, "hbt=wcs")
    assert hbt == {**tt, "hbt": "wcs"} and tt["hbt"] == "typ"
    both = corner_with(tt, "res=bcs, vdd=3.0")
    assert both["res"] == "bcs" and both["vdd"] == 3.0 and both["hbt"] == "typ"
    assert corner_with(tt, "") == tt
    for garbled in ("hbt=slow", "vdd=high", "temp=125", "hbt"):
        with pytest.raises(SplitError):
            corner_with(tt, garbled)


def test_header_loads_mismatch_sections():
    corners = read_corners(ROOT / "signoff" / "pantherm.limits.toml")
    header = mismatch_header(corners["ss_cold"], "ss_cold", 5, "/models")
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch",
                    "hbt_wcs_mismatch", "dio_ss", "seed=5 num_threads=1"):
        assert section in header


def load_tool():
    return load("tools", "split_spread")


def test_groups_select_their_instances():
    tool = load_tool()
    counts = {}
    for group, (_, keep) in tool.GROUPS.items():
        total = 0
        for block, path in tool.BLOCKS.items():
            text = mismatch_only(path.read_text(), lambda name, model: keep(block, name, model))
            lines = [line for line in text.splitlines() if line.startswith(("X", "x"))]
            total += sum(1 for line in lines if not line.endswith("mm_ok=0"))
        counts[group] = total
    assert counts["q12"] == 144 and counts["q3"] == 16
    assert counts["pmos"] == 4 and counts["nmos"] == 4 and counts["copies"] == 16
    # the long bottom segments of the strings are drawn as 4 and 8 stripes
    assert counts["rppd"] == 3 + (31 + 4) + (31 + 8)
    assert counts["all"] > sum(counts[group] for group in counts if group != "all")
