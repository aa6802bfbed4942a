# ==============================================================================
# fit.py    minimax line, quadratic and trim constants
# ==============================================================================

import math
from itertools import combinations


class FitError(ValueError):
    pass


def minimax_line(xs, ys):
    """Slope and offset of the line with the least worst-case error.

    The best line touches its worst error with alternating signs at three
    points, so every triple is tried and the best triple's line is kept.
    """
    if len(xs) != len(ys) or len(xs) < 3:
        raise FitError("at least three points of equal count are needed")
    if len(set(xs)) != len(xs):
        raise FitError("repeated abscissa")
    points = sorted(zip(xs, ys))

    best = None
    for (x1, y1), (x2, y2), (x3, y3) in combinations(points, 3):
        slope = (y3 - y1) / (x3 - x1)
        # offset puts the middle point's error equal and opposite to the ends'
        end_offset = y1 - slope * x1
        middle_offset = y2 - slope * x2
        offset = (end_offset + middle_offset) / 2
        worst = max(abs(y - (slope * x + offset)) for x, y in points)
        if best is None or worst < best[2]:
            best = (slope, offset, worst)
    return best


def minimax_quadratic(xs, ys):
    """c0, c1, c2 of y = c0 + c1*x + c2*x^2 with the least worst-case error, and that error.

    The best quadratic touches its worst error with alternating signs at four
    points. Each quadruple gives the quadratic whose errors there are equal
    and alternate, and the quadruple whose quadratic has the least worst
    error over every point is kept.
    """
    if len(xs) != len(ys) or len(xs) < 4:
        raise FitError("at least four points of equal count are needed")
    if not all(_finite(value) for value in list(xs) + list(ys)):
        raise FitError("a point is not a finite number")
    if len(set(xs)) != len(xs):
        raise FitError("repeated abscissa")
    points = sorted(zip(xs, ys))

    best = None
    for quadruple in combinations(points, 4):
        rows = [[1.0, x, x * x, (-1.0) ** index, y] for index, (x, y) in enumerate(quadruple)]
        c0, c1, c2, _ = _solve(rows)
        worst = max(abs(y - (c0 + c1 * x + c2 * x * x)) for x, y in points)
        if best is None or worst < best[3]:
            best = (c0, c1, c2, worst)
    return best


def _solve(rows):
    # Gauss elimination with partial pivoting on an augmented matrix
    size = len(rows)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise FitError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * solution[index] for index in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def delay_share(mu, ratio):
    """S*td/VREF from a period ratio and the DC ratio VPTAT/VREF behind it."""
    if not 0 < ratio < mu < 1:
        raise FitError(f"mu {mu} and VPTAT/VREF {ratio} are not 0 < ratio < mu < 1")
    return (mu - ratio) / (1 - mu)


def trim_step(mu_low, mu_high, codes, share):
    """VPTAT/VREF ratio of adjacent codes, less one, from two period ratios codes apart.

    The delay share is taken out of each period ratio first, and the string's
    taps are geometric, so the step is the codes-th root of the ratio.
    """
    if codes <= 0 or mu_high <= mu_low:
        raise FitError("the higher code must give the larger mu")
    ratio_low = mu_low * (1 + share) - share
    ratio_high = mu_high * (1 + share) - share
    if ratio_low <= 0:
        raise FitError(f"mu {mu_low} lies below the delay share {share}")
    return (ratio_high / ratio_low) ** (1 / codes) - 1
