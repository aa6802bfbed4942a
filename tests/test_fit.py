# ==============================================================================
# test_fit.py    minimax line, quadratic and constant fits
# ==============================================================================

import random

import pytest

from pantherm.fit import FitError, delay_share, minimax_line, minimax_quadratic, trim_step


def test_line_through_exact_points():
    xs = [0.5, 0.6, 0.7, 0.8, 0.9]
    slope, offset, worst = minimax_line(xs, [430 * x - 273 for x in xs])
    assert slope == pytest.approx(430)
    assert offset == pytest.approx(-273)
    assert worst == pytest.approx(0, abs=1e-9)


def test_bowed_points_level_the_error():
    xs = [0.0, 0.25, 0.5, 0.75, 1.0]
    ys = [x * x for x in xs]
    slope, offset, worst = minimax_line(xs, ys)
    # y = x^2 on 0..1: y = x - 1/8, error 1/8 at both ends and at the middle
    assert slope == pytest.approx(1.0)
    assert offset == pytest.approx(-0.125)
    assert worst == pytest.approx(0.125)


def test_order_of_points_does_not_matter():
    xs = [0.53, 0.61, 0.70, 0.78, 0.86, 0.95]
    ys = [-40, -12, 27, 60, 95, 125]
    forward = minimax_line(xs, ys)
    pairs = list(zip(xs, ys))
    random.Random(3).shuffle(pairs)
    backward = minimax_line([x for x, _ in pairs][::-1], [y for _, y in pairs][::-1])
    assert backward == pytest.approx(forward)


def test_fit_rejects_bad_input():
    with pytest.raises(FitError):
        minimax_line([0.1, 0.2], [1, 2])
    with pytest.raises(FitError):
        minimax_line([0.1, 0.1, 0.2], [1, 2, 3])
    with pytest.raises(FitError):
        minimax_line([0.1, 0.2, 0.3], [1, 2])


# ------------------------------------------------------------------------------
# Minimax quadratic
# ------------------------------------------------------------------------------

def test_quadratic_through_exact_points():
    xs = [0.52, 0.58, 0.64, 0.70, 0.77, 0.85, 0.93]
    c0, c1, c2, worst = minimax_quadratic(xs, [-290 + 470 * x - 25 * x * x for x in xs])
    assert c0 == pytest.approx(-290)
    assert c1 == pytest.approx(470)
    assert c2 == pytest.approx(-25)
    assert worst == pytest.approx(0, abs=1e-9)


def test_cubic_levels_to_chebyshev_ripple():
    # x^3 on -1..1: best quadratic 3x/4, error T3/4 with ripple 1/4 at -1, -1/2, 1/2, 1
    ts = [-1, -0.75, -0.5, -0.25, 0, 0.25, 0.5, 0.75, 1]
    c0, c1, c2, worst = minimax_quadratic(ts, [t ** 3 for t in ts])
    assert (c0, c1, c2) == pytest.approx((0, 0.75, 0), abs=1e-12)
    assert worst == pytest.approx(0.25)

    # the same curve moved to x = 0.7 + 0.2 t and scaled by 1000
    xs = [0.7 + 0.2 * t for t in ts]
    c0, c1, c2, worst = minimax_quadratic(xs, [1000 * t ** 3 for t in ts])
    assert (c0, c1, c2) == pytest.approx((-2625, 3750, 0), abs=1e-6)
    assert worst == pytest.approx(250)


def test_quadratic_beats_line_on_a_bow():
    xs = [0.0, 0.1, 0.25, 0.4, 0.5, 0.6, 0.75, 0.9, 1.0]
    ys = [x * x + 0.02 * x ** 3 for x in xs]
    *_, line_worst = minimax_line(xs, ys)
    *_, worst = minimax_quadratic(xs, ys)
    assert worst < line_worst / 10


def test_quadratic_order_of_points_does_not_matter():
    xs = [0.53, 0.58, 0.61, 0.66, 0.70, 0.74, 0.78, 0.86, 0.95]
    ys = [-40, -27, -12, 6, 27, 44, 60, 95, 125]
    forward = minimax_quadratic(xs, ys)
    assert forward[3] > 0.5
    backward = minimax_quadratic(xs[::-1], ys[::-1])
    assert backward == pytest.approx(forward)
    pairs = list(zip(xs, ys))
    random.Random(5).shuffle(pairs)
    shuffled = minimax_quadratic([x for x, _ in pairs], [y for _, y in pairs])
    assert shuffled == pytest.approx(forward)


@pytest.mark.parametrize("xs, ys", [
    ([0.1, 0.2, 0.3], [1, 2, 3]),
    ([0.1, 0.2, 0.2, 0.3], [1, 2, 3, 4]),
    ([0.1, 0.2, 0.3, 0.4], [1, 2, 3]),
    ([0.1, 0.2, float("nan"), 0.4], [1, 2, 3, 4]),
    ([0.1, 0.2, 0.3, 0.4], [1, 2, float("inf"), 4]),
    ([0.1, 0.2, 0.3, "0.4"], [1, 2, 3, 4]),
])
def test_quadratic_rejects_bad_input(xs, ys):
    with pytest.raises(FitError):
        minimax_quadratic(xs, ys)


def test_delay_share_known():
    ratio, share = 0.70, 0.012
    mu = (ratio + share) / (1 + share)
    assert delay_share(mu, ratio) == pytest.approx(share)
    with pytest.raises(FitError):
        delay_share(ratio, mu)


def test_trim_step_known():
    ratio, share, step = 0.70, 0.012, 0.00167
    def mu(code):
        return (ratio * (1 + step) ** (code - 16) + share) / (1 + share)
    # the linear estimate (mu31 - mu0)/(31 mu16) would be 0.17% low
    assert trim_step(mu(0), mu(31), 31, share) == pytest.approx(step, rel=1e-9)
    assert trim_step(mu(3), mu(10), 7, share) == pytest.approx(step, rel=1e-9)
    with pytest.raises(FitError):
        trim_step(mu(31), mu(0), 31, share)
    with pytest.raises(FitError):
        trim_step(0.005, mu(31), 31, share)
