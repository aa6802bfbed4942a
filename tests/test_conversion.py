# ==============================================================================
# test_conversion.py    conversion time and half-period law
# ==============================================================================

import pytest

from pantherm.conversion import ConversionError, conversion_time, half_period_law


def test_full_conversion_time():
    # 8198 PTAT periods, 4 VREF periods and 521 clk periods, the wake-up wait included
    expected = 8198 * 1e-6 + 4 * 1.5e-6 + 521 * 50e-9
    assert conversion_time(1e-6, 1.5e-6) == pytest.approx(expected)


def test_test_mode_time():
    expected = 70 * 1e-6 + 4 * 1.5e-6 + 521 * 50e-9
    assert conversion_time(1e-6, 1.5e-6, test_mode=True) == pytest.approx(expected)


def test_swapped_periods_fail():
    with pytest.raises(ConversionError):
        conversion_time(1.5e-6, 1e-6)


@pytest.mark.parametrize("bad", [0.0, -1e-6, float("nan"), "1e-6", None])
def test_bad_period_fails(bad):
    with pytest.raises(ConversionError):
        conversion_time(bad, 1.5e-6)


def test_half_period_law_of_known_converter():
    # a = 600 ns/V, b = 20 ns
    period_ptat = 2 * (600e-9 * 0.7 + 20e-9)
    period_ref = 2 * (600e-9 * 1.05 + 20e-9)
    per_volt, delay = half_period_law(period_ptat, period_ref, 0.7, 1.05)
    assert per_volt == pytest.approx(600e-9)
    assert delay == pytest.approx(20e-9)


def test_half_period_law_with_swapped_inputs_fails():
    with pytest.raises(ConversionError):
        half_period_law(0.88e-6, 1.3e-6, 1.05, 0.7)
    with pytest.raises(ConversionError):
        half_period_law(1.3e-6, 0.88e-6, 0.7, 1.05)
