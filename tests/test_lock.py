# ==============================================================================
# test_lock.py    lock decision on known period ratios
# ==============================================================================

import math

import pytest

from pantherm.lock import LockError, crossing, locked, mu_slope, next_temps

SLOPE_C = 400.0
TEMPS = [11.4, 11.5, 11.6]


def free(temps):
    return [2 / 3 + (t - 11.5) / SLOPE_C for t in temps]


def test_slope_of_a_free_pair():
    assert mu_slope(TEMPS, free(TEMPS)) == pytest.approx(1 / SLOPE_C, rel=1e-9)
    assert mu_slope(TEMPS[::-1], free(TEMPS)[::-1]) == pytest.approx(1 / SLOPE_C, rel=1e-9)
    assert not locked(TEMPS, free(TEMPS), SLOPE_C)


def test_falling_ratio_is_not_a_lock():
    falling = [2 / 3 - (t - 11.5) / SLOPE_C for t in TEMPS]
    assert mu_slope(TEMPS, falling) == pytest.approx(-1 / SLOPE_C, rel=1e-9)
    assert not locked(TEMPS, falling, SLOPE_C)


def test_held_ratio_is_a_lock():
    held = [2 / 3, 2 / 3 + 1e-7, 2 / 3 - 1e-7]
    assert locked(TEMPS, held, SLOPE_C)
    assert locked(TEMPS[::-1], held[::-1], SLOPE_C)


def test_half_slope_is_the_boundary():
    assert locked(TEMPS, [2 / 3 + 0.4 * (t - 11.5) / SLOPE_C for t in TEMPS], SLOPE_C)
    assert not locked(TEMPS, [2 / 3 + 0.6 * (t - 11.5) / SLOPE_C for t in TEMPS], SLOPE_C)


@pytest.mark.parametrize("temps, mus", [
    ([11.5], [0.66]),
    ([11.4, 11.5], [0.66]),
    ([11.5, 11.5, 11.6], [0.66, 0.66, 0.67]),
    ([11.4, 11.5, 11.6], [0.66, math.nan, 0.67]),
    ([11.4, 11.5, 11.6], [0.66, "0.66", 0.67]),
])
def test_garbled_input(temps, mus):
    with pytest.raises(LockError):
        locked(temps, mus, SLOPE_C)


def test_bad_slope():
    with pytest.raises(LockError):
        locked(TEMPS, free(TEMPS), 0.0)


# ------------------------------------------------------------------------------
# Search across mu = 2/3
# ------------------------------------------------------------------------------

STEP = 0.02


def law(t, offset=0.0):
    return 2 / 3 + (t - 11.5 - offset) / SLOPE_C


def test_crossing_of_a_rising_pair_in_either_order():
    temps = [11.40, 11.48, 11.50, 11.52]
    mus = [law(t, 0.011) for t in temps]
    assert crossing(temps, mus, STEP) == ((11.50, mus[2]), (11.52, mus[3]))
    assert crossing(temps[::-1], mus[::-1], STEP) == ((11.50, mus[2]), (11.52, mus[3]))


def test_no_crossing_short_of_the_target_or_too_far_apart():
    assert crossing([11.40, 11.42], [law(11.40, 0.3), law(11.42, 0.3)], STEP) is None
    assert crossing([11.40, 11.60], [law(11.40), law(11.60)], STEP) is None


def test_run_at_the_target_is_the_upper_side():
    assert crossing([11.48, 11.50], [law(11.48), 2 / 3], STEP) == ((11.48, law(11.48)), (11.50, 2 / 3))
    assert crossing([11.50, 11.52], [2 / 3, law(11.52)], STEP) is None


def test_aim_follows_the_measured_slope():
    # mu crosses 2/3 at 11.537 C with 1.2 times the law's slope
    temps = [11.40, 11.50]
    mus = [2 / 3 + 1.2 * (t - 11.537) / SLOPE_C for t in temps]
    assert next_temps(temps, mus, STEP, SLOPE_C, 2) == [11.54, 11.52]
    assert next_temps(temps[::-1], mus[::-1], STEP, SLOPE_C, 2) == [11.54, 11.52]


def test_aim_below_the_first_runs():
    temps = [11.40, 11.50]
    mus = [law(t, -0.183) for t in temps]
    assert next_temps(temps, mus, STEP, SLOPE_C, 2) == [11.32, 11.3]


def test_flat_pair_falls_back_on_the_law():
    # a held pair has no slope, and the law aims 0.1 C above the nearer run
    temps = [11.40, 11.50]
    mus = [2 / 3 - 0.1 / SLOPE_C, 2 / 3 - 0.1 / SLOPE_C + 1e-9]
    assert next_temps(temps, mus, STEP, SLOPE_C, 1) == [11.6]


def test_runs_already_made_are_skipped():
    # a held pair aims at 11.528 C, between runs already made and beside them
    temps = [11.50, 11.52]
    mus = [2 / 3 - 0.008 / SLOPE_C, 2 / 3 - 0.008 / SLOPE_C + 1e-9]
    assert next_temps(temps, mus, STEP, SLOPE_C, 2) == [11.54, 11.56]


@pytest.mark.parametrize("temps, mus", [
    ([], []),
    ([11.4, 11.5], [0.66]),
    ([11.4, 11.5], [0.66, math.nan]),
    ([11.4, 11.5], [0.66, "0.67"]),
])
def test_garbled_search_input(temps, mus):
    with pytest.raises(LockError):
        next_temps(temps, mus, STEP, SLOPE_C, 2)
    if temps:
        with pytest.raises(LockError):
            crossing(temps, mus, STEP)


def test_search_needs_a_positive_law():
    with pytest.raises(LockError):
        next_temps([11.4], [0.66], STEP, -SLOPE_C, 2)
