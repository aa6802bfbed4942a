# ==============================================================================
# noise.py    reading noise estimate from .noise spectra
# ==============================================================================

import bisect
import math

from pantherm.trim import FULL_SCALE


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# ngspice ascii raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the one real plot in an ascii raw file, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, sign, value = lines[index].partition(":")
        if sign:
            header[key.strip()] = value.strip()
        index += 1
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: not a real ascii plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None

    # Names may hold spaces, so the fields are split on tabs.
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\t").split("\t")
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise NoiseError(f"{path}: no values after {count} variables")

    values = [field for line in lines[index + 1:] for field in line.split()]
    if len(values) != points * (count + 1):
        raise NoiseError(f"{path}: {len(values)} fields, expected {points * (count + 1)}")
    # The PSP103 build names two of its noise sources 'flicker', so a repeated
    # name is kept with its occurrence appended (name#2).
    unique = []
    for name in names:
        occurrence = sum(1 for earlier in names[:len(unique)] if earlier == name) + 1
        unique.append(name if occurrence == 1 else f"{name}#{occurrence}")
    names = unique
    vectors = {name: [] for name in names}
    for point in range(points):
        row = values[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise NoiseError(f"{path}: point {point} is numbered {row[0]!r}")
        for name, field in zip(names, row[1:]):
            try:
                vectors[name].append(float(field))
            except ValueError:
                raise NoiseError(f"{path}: not a number: {field!r}") from None
    return vectors


def spectrum(vectors, name, path=""):
    """Frequency and one density vector, checked finite and non-negative."""
    for key in ("frequency", name):
        if key not in vectors:
            raise NoiseError(f"{path}: no vector {key}")
    frequency, density = vectors["frequency"], vectors[name]
    if len(frequency) < 2:
        raise NoiseError(f"{path}: fewer than two frequencies")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency does not rise from above 0")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise NoiseError(f"{path}: {name} is not finite and non-negative")
    return frequency, density


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def window_kernel(frequency, window):
    """|H(f)|^2 of an integral over window seconds, in s^2."""
    if window is None:
        return 1.0
    angle = math.pi * frequency * window
    if frequency * window > 20:
        # mean of sin^2 over the fast oscillation
        return 0.5 / (math.pi * frequency) ** 2
    return (math.sin(angle) / (math.pi * frequency)) ** 2


def _density_at(frequency, density, at):
    """Power density at one frequency, interpolated as a power law."""
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:g} Hz is outside the analysed {frequency[0]:g} to {frequency[-1]:g} Hz")
    index = min(max(bisect.bisect_right(frequency, at) - 1, 0), len(frequency) - 2)
    low, high = frequency[index], frequency[index + 1]
    power_low, power_high = density[index] ** 2, density[index + 1] ** 2
    if power_low == 0 or power_high == 0:
        return power_low + (power_high - power_low) * (at - low) / (high - low)
    slope = math.log(power_high / power_low) / math.log(high / low)
    return power_low * (at / low) ** slope


def integrate(frequency, density, low, high, window=None, per_decade=1000):
    """Integral of density^2 times the window kernel from low to high.

    density is a spectral density (V or A per root Hz, as ngspice gives it).
    The log grid of 1000 points a decade still resolves the kernel's ripple
    below 20/window, where it is taken exactly.
    """
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"{low:g} to {high:g} Hz is not inside the analysed "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    decades = math.log10(high / low)
    count = max(2, int(math.ceil(decades * per_decade)))
    grid = [low * 10 ** (decades * index / count) for index in range(count + 1)]
    grid[-1] = high

    values = [_density_at(frequency, density, at) * window_kernel(at, window) for at in grid]
    return sum((grid[index + 1] - grid[index]) * (values[index] + values[index + 1]) / 2
               for index in range(len(grid) - 1))


# ------------------------------------------------------------------------------
# Jitter of one edge
# ------------------------------------------------------------------------------

def gain_at(frequency, output_density, input_density, at):
    """Magnitude of the gain from the input source to the output at one frequency."""
    output = math.sqrt(_density_at(frequency, output_density, at))
    referred = math.sqrt(_density_at(frequency, input_density, at))
    if referred <= 0 or not math.isfinite(output / referred):
        raise NoiseError(f"no gain at {at:g} Hz")
    return output / referred


def comparator_edge(frequency, output_density, input_density, chop, high, ramp_slope):
    """Input noise in V rms and edge jitter in s rms of the comparator.

    Noise below the chop frequency enters the two half-periods with opposite
    signs and cancels over each period, so the output noise is integrated from
    chop upward and referred to the input by the gain at chop.
    """
    if not ramp_slope > 0:
        raise NoiseError(f"ramp slope {ramp_slope!r} is not positive")
    gain = gain_at(frequency, output_density, input_density, chop)
    volts = math.sqrt(integrate(frequency, output_density, chop, high)) / gain
    return volts, volts / ramp_slope


def charge_edge(frequency, current_density, half_period, current, low, high):
    """Edge jitter in s rms from the charge current noise over one ramp."""
    if not half_period > 0 or not current > 0:
        raise NoiseError(f"half period {half_period!r} and current {current!r} must be positive")
    charge = math.sqrt(integrate(frequency, current_density, low, high, window=half_period))
    return charge / current


def window_average(frequency, density, window, low, high):
    """rms of a noise averaged over window seconds."""
    if not window > 0:
        raise NoiseError(f"window {window!r} is not positive")
    return math.sqrt(integrate(frequency, density, low, high, window=window)) / window


# ------------------------------------------------------------------------------
# One conversion
# ------------------------------------------------------------------------------

def conversion_counts(edge_ptat, edge_ref, period_ref, mu, periods=FULL_SCALE):
    """Code noise in counts rms from independent edges of both oscillators.

    The gate spans 2*periods PTAT half-periods and the count spans 2*periods*mu
    VREF half-periods, and every half-period ends on an edge of its own.
    """
    for name, value in (("edge_ptat", edge_ptat), ("edge_ref", edge_ref)):
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} = {value!r} is not a jitter")
    if not period_ref > 0 or not 0 < mu < 1:
        raise NoiseError(f"period_ref {period_ref!r} or mu {mu!r} out of range")
    edges_ptat = 2 * periods
    edges_ref = 2 * periods * mu
    return math.sqrt(edges_ptat * edge_ptat ** 2 + edges_ref * edge_ref ** 2) / period_ref


def larger(first, second):
    return first if first >= second else second


def quadrature(*terms):
    if any(not math.isfinite(term) or term < 0 for term in terms):
        raise NoiseError(f"terms {terms!r} are not all finite and non-negative")
    return math.sqrt(sum(term ** 2 for term in terms))


# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------

# The kit's rppd subcircuit holds one r3_cmc element named NR1, so its noise
# vectors end in .nr1 (device totals, without a component suffix).
RPPD_SUFFIX = ".nr1"


def rppd_noise(vectors, low, high, path=""):
    """Integrated output noise of every rppd element, and their count.

    Fails when the kit's resistors make no noise, which would leave every
    figure low.
    """
    names = [name for name in vectors
             if name.startswith("onoise_n.") and name.endswith(RPPD_SUFFIX)]
    if not names:
        raise NoiseError(f"{path}: no rppd noise vectors")
    total = 0.0
    for name in names:
        frequency, density = spectrum(vectors, name, path)
        total += integrate(frequency, density, low, high)
    if not math.isfinite(total) or total <= 0:
        raise NoiseError(f"{path}: the rppd resistors give {total!r} of noise")
    return math.sqrt(total), len(names)
