# ==============================================================================
# split.py    post-trim spread by mismatch source
# ==============================================================================

import math
import re
import tomllib
from pathlib import Path

from pantherm.trim import CENTRE_CODE, CODES, bench_code, exact_code, reading_c

SOAK_TEMP = 27
SOAK_VDD  = 3.3
SOAK_VDDD = 1.2
ENDS      = {"cold": -40, "hot": 125}

KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
               "npn13G2", "rppd", "rsil", "rhigh", "cap_cmim")


class SplitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Corners and model headers
# ------------------------------------------------------------------------------

def read_corners(limits_path):
    """Corners of a signoff limits file: process, supplies and passive corners."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SplitError(f"cannot read corners from {limits_path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = {
                "process": entry["process"],
                "vdd":     float(entry["vdd"]),
                "vddd":    float(entry["params"]["vddd"]),
                "res":     entry.get("res", "typ"),
                "cap":     entry.get("cap", "typ"),
                "hbt":     entry.get("hbt", "typ"),
            }
        except (KeyError, TypeError, ValueError) as error:
            raise SplitError(f"{limits_path}: corner {entry!r} lacks {error}") from None
    if not corners:
        raise SplitError(f"{limits_path}: no corners")
    return corners


CORNER_KEYS = {"process": ("tt", "ss", "ff"), "res": ("typ", "wcs", "bcs"),
               "cap": ("typ", "wcs", "bcs"), "hbt": ("typ", "wcs", "bcs")}


def corner_with(corner, settings):
    """A corner with some settings changed, from text such as 'hbt=wcs,vdd=3.0'."""
    changed = dict(corner)
    for item in filter(None, settings.split(",")):
        key, _, value = item.partition("=")
        key, value = key.strip(), value.strip()
        if key in CORNER_KEYS:
            if value not in CORNER_KEYS[key]:
                raise SplitError(f"{key}={value!r}: expected one of {', '.join(CORNER_KEYS[key])}")
            changed[key] = value
        elif key in ("vdd", "vddd"):
            try:
                changed[key] = float(value)
            except ValueError:
                raise SplitError(f"{key}={value!r} is not a number") from None
        else:
            raise SplitError(f"setting {item!r} is not one of {', '.join([*CORNER_KEYS, 'vdd', 'vddd'])}")
    return changed


def mismatch_header(corner, name, seed, models):
    """Model lines of one mismatch sample, written as signoff writes its sample headers."""
    return (f"* {name} sample {seed}: {corner['process']}, res {corner['res']}, "
            f"cap {corner['cap']}, hbt {corner['hbt']}, mismatch sections\n"
            f".lib {models}/cornerMOSlv.lib mos_{corner['process']}_mismatch\n"
            f".lib {models}/cornerMOShv.lib mos_{corner['process']}_mismatch\n"
            f".lib {models}/cornerRES.lib res_{corner['res']}_mismatch\n"
            f".lib {models}/cornerCAP.lib cap_{corner['cap']}_mismatch\n"
            f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}_mismatch\n"
            f".lib {models}/cornerDIO.lib dio_{corner['process']}\n"
            f".option seed={seed} num_threads=1 method=gear reltol=1e-4 trtol=1 rshunt=1e12 klu\n")


# ------------------------------------------------------------------------------
# Device lines and mismatch switches
# ------------------------------------------------------------------------------

def parse_device(line):
    """(name, nodes, model) of a kit device instance line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0][0] in "Xx":
        return None
    for index, field in enumerate(fields[1:], start=1):
        if "=" in field:
            break
    else:
        index = len(fields)
    model = fields[index - 1]
    if model not in KIT_DEVICES:
        return None
    return fields[0], fields[1:index - 1], model


def mismatch_only(text, keep):
    """Netlist text with mm_ok=0 on every kit device for which keep(name, model) is false."""
    lines = []
    for line in text.splitlines():
        device = parse_device(line)
        if device and "mm_ok" in line:
            raise SplitError(f"{device[0]} already sets mm_ok")
        if device and not keep(device[0], device[2]):
            line = f"{line} mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def comparator_devices(extracted_text, prefixes=("xconvp_xcmp_", "xconvr_xcmp_")):
    """Devices of the two comparators in a flat extracted netlist, found by net names.

    A device belongs to a comparator when one of its nets carries the comparator's
    hierarchical prefix. The tail copies join the comparator only through an unnamed
    net between copy and cascode, so a device that shares an unnamed two-device net
    with a comparator device is taken as well.
    """
    devices = {}
    for line in extracted_text.splitlines():
        device = parse_device(line)
        if device:
            devices[device[0]] = device
    if not devices:
        raise SplitError("no kit devices in the extracted netlist")

    net_devices = {}
    for name, nodes, _ in devices.values():
        for node in set(nodes):
            net_devices.setdefault(node.lower(), set()).add(name)

    # drawn dummies, every terminal on one net
    chosen = {name for name, nodes, _ in devices.values()
              if len({node.lower() for node in nodes}) > 1
              and any(node.lower().startswith(prefixes) for node in nodes)}
    for net, members in net_devices.items():
        if net.startswith(("net_", "a_", "n_")) and len(members) == 2 and members & chosen:
            chosen |= members
    if not chosen:
        raise SplitError("no device on a comparator net")
    return chosen


def device_widths(text, names=None):
    """Total width in um of each (model, length) among the kit devices, or the named ones.

    Extraction splits fingers into separate devices, so widths are compared summed.
    """
    totals = {}
    for line in text.splitlines():
        device = parse_device(line)
        if not device or (names is not None and device[0] not in names):
            continue
        params = dict(field.split("=", 1) for field in line.split() if "=" in field)
        try:
            width = float(params["w"].rstrip("u"))
        except (KeyError, ValueError):
            raise SplitError(f"{device[0]}: no width in microns") from None
        key = (device[2], params.get("l", ""))
        totals[key] = round(totals.get(key, 0.0) + width, 6)
    return totals


# ------------------------------------------------------------------------------
# Trim and reading from tap voltages
# ------------------------------------------------------------------------------

def mu_of(ratio, design):
    """Period ratio of a VPTAT/VREF ratio: mu = (x + d)/(1 + d)."""
    return (ratio + design.delay_share) / (1 + design.delay_share)


def ratio_at(taps, vref, code):
    """VPTAT/VREF at a code that may be fractional, taps spaced geometrically between.

    vref is one voltage, or the 32 taps of a VREF string that the trim code
    also selects.
    """
    ptat = _tap_at(taps, code)
    ref = _tap_at(vref, code) if isinstance(vref, (list, tuple)) else vref
    if not _positive(ref):
        raise SplitError("a tap voltage or VREF is not a positive number")
    return ptat / ref


def _tap_at(taps, code):
    if len(taps) != CODES:
        raise SplitError(f"{len(taps)} taps, expected {CODES}")
    if not all(_positive(value) for value in taps):
        raise SplitError("a tap voltage or VREF is not a positive number")
    low = min(CODES - 2, max(0, math.floor(code)))
    fraction = code - low
    return taps[low] * (taps[low + 1] / taps[low]) ** fraction


def trim_and_read(sample, design):
    """Code and reading errors of one sample from its tap voltages.

    sample holds 'soak', 'cold' and 'hot', each a dict of 'taps' (32 volts,
    code 0 first) and 'vref'. The soak is read at code 16 and trimmed by the
    project's procedure. The errors are read through the line at the applied
    code and at the exact, unrounded code.
    """
    for key in ("soak",) + tuple(ENDS):
        if key not in sample:
            raise SplitError(f"sample has no {key} point")
    soak = sample["soak"]
    mu_soak = mu_of(ratio_at(soak["taps"], soak["vref"], CENTRE_CODE), design)
    code, outside = bench_code(mu_soak, CENTRE_CODE, design)
    exact = exact_code(mu_soak, CENTRE_CODE, design)

    result = {"code": code, "exact_code": exact, "outside": outside,
              "untrimmed_c": reading_c(mu_soak, design) - SOAK_TEMP}
    for end, temp in ENDS.items():
        point = sample[end]
        result[f"error_{end}_c"] = reading_c(mu_of(ratio_at(point["taps"], point["vref"], code),
                                                   design), design) - temp
        result[f"exact_{end}_c"] = reading_c(mu_of(ratio_at(point["taps"], point["vref"], exact),
                                                   design), design) - temp
    return result


def _positive(value):
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def sigma(values):
    """Sample standard deviation (n - 1)."""
    values = list(values)
    if len(values) < 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise SplitError(f"need two or more finite values, got {values!r}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def sigma_uncertainty(count):
    """Relative standard error of a sample sigma from count normal samples."""
    if count < 2:
        raise SplitError("a sigma needs two or more samples")
    return 1 / math.sqrt(2 * (count - 1))


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def ngspice_figures(text, names):
    """Values of 'name = number' lines; each name must be printed exactly once."""
    found = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in names:
            continue
        key = match.group(1)
        if key in found:
            raise SplitError(f"{key} printed twice")
        try:
            found[key] = float(match.group(2))
        except ValueError:
            raise SplitError(f"{key}: not a number: {match.group(2)!r}") from None
        if not math.isfinite(found[key]):
            raise SplitError(f"{key}: not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise SplitError(f"not printed: {', '.join(missing[:5])}")
    return found


def mean_over(time, value, start):
    """Time average of value from start to the last point, trapezoidal."""
    if len(time) != len(value) or len(time) < 2 or time[-1] <= start:
        raise SplitError("no waveform after the start of the average")
    area = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 <= start:
            continue
        v0, v1 = value[index - 1], value[index]
        if t0 < start:
            v0 = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (time[-1] - start)
