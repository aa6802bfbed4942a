# ==============================================================================
# test_noise.py    noise integration and jitter arithmetic
# ==============================================================================

import math
from pathlib import Path

import pytest

from scripts import load

from pantherm.noise import (NoiseError, charge_edge, comparator_edge, conversion_counts,
                            gain_at, integrate, larger, quadrature, read_raw, rppd_noise,
                            window_average)

CASES = Path(__file__).parent / "cases"

WIDE = [1.0, 1e3, 1e6, 1e9, 1e11]


def flat(level):
    return [level] * len(WIDE)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_raw_vectors_by_name():
    vectors = read_raw(CASES / "noise_small.raw")
    assert vectors["frequency"] == [1e3, 1e4, 1e5]
    assert vectors["onoise_n.xr1.nr1"] == [1e-8] * 3
    assert vectors["onoise_n.xr1.nr1_body thermal noise"] == [1e-8] * 3


def test_repeated_name_keeps_both():
    vectors = read_raw(CASES / "noise_small.raw")
    assert vectors["onoise_n.xm1.nsg13_hv_pmos_flicker"] == [2e-8] * 3
    assert vectors["onoise_n.xm1.nsg13_hv_pmos_flicker#2"] == [3e-8] * 3


@pytest.mark.parametrize("name", ["noise_short.raw", "noise_garbled.raw", "no_such.raw"])
def test_bad_raw_fails(name):
    with pytest.raises(NoiseError):
        read_raw(CASES / name)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_white_noise_over_a_band():
    # 10 nV/rtHz from 1 kHz to 1 MHz
    assert integrate(WIDE, flat(1e-8), 1e3, 1e6) == pytest.approx(1e-16 * 999e3, rel=1e-4)


def test_flicker_noise_per_decade():
    density = [math.sqrt(1e-14 / frequency) for frequency in WIDE]
    assert integrate(WIDE, density, 10, 1e5) == pytest.approx(1e-14 * math.log(1e4), rel=1e-4)


def test_window_of_white_noise_is_half_the_window():
    # Above 20/window the kernel's mean carries 0.25% of the total, so the
    # tolerance is kept below that.
    for window in (1e-6, 1e-4):
        assert integrate(WIDE, flat(1e-12), 1.0, 1e11, window=window) == \
            pytest.approx(1e-24 * window / 2, rel=1e-3)


def test_band_outside_analysis_fails():
    with pytest.raises(NoiseError):
        integrate(WIDE, flat(1e-8), 0.1, 1e3)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_comparator_edge_refers_output_by_gain():
    # gain of 100, 1 uV/rtHz at the output from 1 MHz to 1 GHz
    volts, jitter = comparator_edge(WIDE, flat(1e-6), flat(1e-8), 1e6, 1e9, 2e6)
    expected = math.sqrt(1e-12 * (1e9 - 1e6)) / 100
    assert volts == pytest.approx(expected, rel=1e-3)
    assert jitter == pytest.approx(expected / 2e6, rel=1e-3)


def test_gain_needs_an_input():
    with pytest.raises(NoiseError):
        gain_at(WIDE, flat(1e-6), flat(0.0), 1e6)


def test_charge_edge_of_white_current():
    # 1 pA/rtHz over 500 ns into 2.5 uA
    jitter = charge_edge(WIDE, flat(1e-12), 500e-9, 2.5e-6, 1.0, 1e11)
    assert jitter == pytest.approx(math.sqrt(1e-24 * 500e-9 / 2) / 2.5e-6, rel=1e-3)


def test_window_average_of_white_noise():
    average = window_average(WIDE, flat(1e-6), 1e-4, 1.0, 1e11)
    assert average == pytest.approx(math.sqrt(1e-12 / (2 * 1e-4)), rel=1e-3)


def test_negative_slope_or_current_fails():
    with pytest.raises(NoiseError):
        comparator_edge(WIDE, flat(1e-6), flat(1e-8), 1e6, 1e9, -2e6)
    with pytest.raises(NoiseError):
        charge_edge(WIDE, flat(1e-12), 500e-9, -2.5e-6, 1.0, 1e11)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def test_counts_weigh_each_oscillator_by_its_edges():
    # 16384 PTAT half-periods, 8192 VREF half-periods at mu = 0.5
    assert conversion_counts(1e-10, 0.0, 1e-6, 0.5) == pytest.approx(128 * 1e-4)
    assert conversion_counts(0.0, 1e-10, 1e-6, 0.5) == pytest.approx(math.sqrt(8192) * 1e-4)


def test_counts_reject_bad_inputs():
    with pytest.raises(NoiseError):
        conversion_counts(1e-10, float("nan"), 1e-6, 0.5)
    with pytest.raises(NoiseError):
        conversion_counts(1e-10, 1e-10, 1e-6, 1.2)


def test_larger_in_both_orders():
    assert larger(0.2, 0.3) == 0.3
    assert larger(0.3, 0.2) == 0.3


def test_quadrature():
    assert quadrature(3.0, 4.0) == pytest.approx(5.0)
    with pytest.raises(NoiseError):
        quadrature(3.0, -4.0)


# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------

def test_rppd_noise_is_found():
    rms, count = rppd_noise(read_raw(CASES / "noise_small.raw"), 1e3, 1e5)
    assert count == 1
    assert rms == pytest.approx(math.sqrt(1e-16 * 99e3), rel=1e-4)


@pytest.mark.parametrize("level", [0.0, float("nan")])
def test_silent_rppd_fails(level):
    vectors = read_raw(CASES / "noise_small.raw")
    vectors["onoise_n.xr1.nr1"] = [level] * 3
    with pytest.raises(NoiseError):
        rppd_noise(vectors, 1e3, 1e5)


def test_no_rppd_fails():
    vectors = read_raw(CASES / "noise_small.raw")
    del vectors["onoise_n.xr1.nr1"]
    with pytest.raises(NoiseError):
        rppd_noise(vectors, 1e3, 1e5)


# ------------------------------------------------------------------------------
# Period record
# ------------------------------------------------------------------------------

def record_noise():
    return load("tools", "record_noise")


def test_period_record_is_read():
    periods = record_noise().read_periods(CASES / "periods_small.csv")
    assert periods[27]["tp"] == pytest.approx(967.46e-9)
    assert periods[-40]["per_volt"] == pytest.approx(804.59e-9)


@pytest.mark.parametrize("name", ["periods_no_hot.csv", "periods_garbled.csv", "no_such.csv"])
def test_bad_period_record_fails(name):
    module = record_noise()
    with pytest.raises(module.RecordError):
        module.read_periods(CASES / name)
