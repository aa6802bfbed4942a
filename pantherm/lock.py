# ==============================================================================
# lock.py    injection lock of the two oscillators
# ==============================================================================

import math


class LockError(ValueError):
    pass


def mu_slope(temps, mus):
    """Least-squares slope of the period ratio against temperature, per C."""
    if len(temps) != len(mus) or len(temps) < 2:
        raise LockError("at least two temperatures, each with one period ratio, are needed")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (*temps, *mus)):
        raise LockError("a temperature or a period ratio is not a finite number")
    if len(set(temps)) != len(temps):
        raise LockError("repeated temperature")
    mean_t = sum(temps) / len(temps)
    mean_mu = sum(mus) / len(mus)
    spread = sum((t - mean_t) ** 2 for t in temps)
    return sum((t - mean_t) * (mu - mean_mu) for t, mu in zip(temps, mus)) / spread


def locked(temps, mus, slope_c):
    """True where mu moves with temperature by less than half of 1/A.

    A free pair follows the reading law, so mu rises by 1/A a degree. Locked
    oscillators hold a fixed ratio, so mu stands still across the steps.
    """
    if not slope_c > 0:
        raise LockError(f"reading slope {slope_c} is not positive")
    return abs(mu_slope(temps, mus)) < 0.5 / slope_c


def crossing(temps, mus, step, target=2 / 3):
    """Two runs one step apart on either side of target, lower temperature first.

    Returns None while no such pair exists. A run at exactly target counts
    as the upper side.
    """
    if len(temps) != len(mus):
        raise LockError("each temperature needs one period ratio")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (*temps, *mus)):
        raise LockError("a temperature or a period ratio is not a finite number")
    runs = sorted(zip(temps, mus))
    for (t_low, mu_low), (t_high, mu_high) in zip(runs, runs[1:]):
        if abs(t_high - t_low - step) > 1e-6 * step:
            continue
        if mu_low < target <= mu_high or mu_high < target <= mu_low:
            return (t_low, mu_low), (t_high, mu_high)
    return None


def next_temps(temps, mus, step, slope_c, count, target=2 / 3):
    """The count grid temperatures nearest the aimed crossing that have not run.

    The aim is a straight line through the two runs nearest target. Its slope
    is taken only within a factor of 2 of the reading law's 1/A, so that a lock
    or a noisy pair cannot send the search far away.
    """
    if not slope_c > 0:
        raise LockError(f"reading slope {slope_c} is not positive")
    if not temps or len(temps) != len(mus):
        raise LockError("at least one temperature, each with one period ratio, is needed")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (*temps, *mus)):
        raise LockError("a temperature or a period ratio is not a finite number")
    law = 1 / slope_c
    runs = sorted(zip(temps, mus), key=lambda run: abs(run[1] - target))
    slope = law
    if len(runs) >= 2:
        (t_a, mu_a), (t_b, mu_b) = runs[0], runs[1]
        if t_a != t_b:
            measured = (mu_b - mu_a) / (t_b - t_a)
            if 0.5 * law <= measured <= 2 * law:
                slope = measured
    t_near, mu_near = runs[0]
    aim = t_near + (target - mu_near) / slope

    done = {round(t / step) for t in temps}
    below = math.floor(aim / step)
    reach = count + len(temps) + 1
    candidates = [k for k in range(below - reach, below + reach + 1) if k not in done]
    candidates.sort(key=lambda k: (abs(k * step - aim), k))
    return [round(k * step, 6) for k in candidates[:count]]
