# ==============================================================================
# conversion.py    conversion time from the oscillator periods
# ==============================================================================

import math

from pantherm.trim import FULL_SCALE

TEST_SCALE = 64

# ------------------------------------------------------------------------------
# Sequence of pantherm_ctrl
# ------------------------------------------------------------------------------
# PTAT domain: up to one period to the first edge, then five periods through
# the reset synchroniser and the four settling edges before the gate opens.
# VREF domain: two synchroniser edges and one edge that raises the finished
# flag. clk domain: the start sample, the wake-up wait, two synchroniser
# flops and the capture, then the same again for the handshake.
WAKE          = 512
PTAT_OVERHEAD = 1 + 5
REF_PERIODS   = 3
CLK_PERIODS   = 1 + WAKE + 3 + 3
# Each crossing into another domain can wait up to one more of its periods.
REF_ALIGN     = 1
CLK_ALIGN     = 2

CLK_PERIOD = 50e-9


class ConversionError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise ConversionError(f"{name} = {value!r} is not a positive number")


def conversion_time(period_ptat, period_ref, clk_period=CLK_PERIOD, test_mode=False):
    """Longest time from the start sample to done, in seconds."""
    _positive("period_ptat", period_ptat)
    _positive("period_ref", period_ref)
    _positive("clk_period", clk_period)
    if period_ptat >= period_ref:
        raise ConversionError(
            f"PTAT period {period_ptat:.4g} s is not shorter than the VREF period {period_ref:.4g} s")

    gate = TEST_SCALE if test_mode else FULL_SCALE
    return ((gate + PTAT_OVERHEAD) * period_ptat
            + (REF_PERIODS + REF_ALIGN) * period_ref
            + (CLK_PERIODS + CLK_ALIGN) * clk_period)


def half_period_law(period_ptat, period_ref, vptat, vref):
    """Ramp time per volt a and loop delay b of t = a*V + b, from both converters."""
    for name, value in (("period_ptat", period_ptat), ("period_ref", period_ref),
                        ("vptat", vptat), ("vref", vref)):
        _positive(name, value)
    if vref <= vptat:
        raise ConversionError(f"VREF {vref} V is not above VPTAT {vptat} V")
    per_volt = (period_ref - period_ptat) / 2 / (vref - vptat)
    if per_volt <= 0:
        raise ConversionError("the VREF period is not longer than the PTAT period")
    delay = period_ptat / 2 - per_volt * vptat
    return per_volt, delay
