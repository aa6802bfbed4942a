# ==============================================================================
# periods.py    oscillator period measurement from ngspice data
# ==============================================================================

import math


class WaveformError(ValueError):
    pass


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to list of floats, with the scale first.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a header of vector names")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveformError(f"{path}: repeated vector name")

    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {field!r}")
            columns[name].append(value)

    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveformError(f"{path}: scale {names[0]} does not rise")
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def rising_edges(time, value, threshold):
    """Times at which value crosses threshold upwards, linearly interpolated."""
    if len(time) != len(value):
        raise WaveformError("time and value differ in length")
    edges = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def mean_period(time, value, threshold, after, count):
    """Mean of count full periods, from the first rising edge past time after.

    Rising edge to rising edge, so both half-periods of a ping-pong phase
    are in every period and the comparator offset cancels.
    """
    if count < 1:
        raise WaveformError("count must be at least 1")
    edges = [edge for edge in rising_edges(time, value, threshold) if edge >= after]
    if len(edges) < count + 1:
        raise WaveformError(
            f"{len(edges)} rising edges after {after:g} s, {count + 1} needed")
    return (edges[count] - edges[0]) / count


def period_ratio(data, ptat, ref, threshold, after, count):
    """Tp/Tr of two oscillator columns of one wrdata file."""
    for name in (ptat, ref):
        if name not in data:
            raise WaveformError(f"no column {name}")
    time = next(iter(data.values()))
    period_ptat = mean_period(time, data[ptat], threshold, after, count)
    period_ref = mean_period(time, data[ref], threshold, after, count)
    return period_ptat, period_ref, period_ptat / period_ref
