# ==============================================================================
# trim.py    one-point trim procedure and reading law
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

CODES       = 32
CENTRE_CODE = 16
FULL_SCALE  = 8192


class TrimError(ValueError):
    pass


class TrimRangeError(TrimError):
    pass


@dataclass(frozen=True)
class Design:
    """Constants fitted on the typical part (see pantherm.constants)."""
    mu_target:   float   # Tp/Tr of the typical part at 27 C, code 16
    step:        float   # VPTAT/VREF ratio of adjacent trim codes, less one
    delay_share: float   # S*td/VREF, the comparator delay as a share of VREF
    slope_c:     float   # A of T = A*mu + B
    offset_c:    float   # B of T = A*mu + B

    def __post_init__(self):
        for name in ("mu_target", "step", "delay_share", "slope_c", "offset_c"):
            if not _finite(getattr(self, name)):
                raise TrimError(f"design constant {name} is not a finite number")
        if not 0 < self.mu_target < 1 or not 0 < self.step < 0.05 or self.slope_c <= 0:
            raise TrimError("design constants out of their physical range")


@dataclass(frozen=True)
class Correction:
    """Corrected reading law T = c0 + c1*mu + c2*mu^2, fitted on the typical part."""
    c0: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("c0", "c1", "c2"):
            if not _finite(getattr(self, name)):
                raise TrimError(f"correction constant {name} is not a finite number")
        # the law must rise over the whole of 0 < mu < 1, or two results read alike
        if self.c1 <= 0 or self.c1 + 2 * self.c2 <= 0:
            raise TrimError("correction constants do not give a rising law over 0 < mu < 1")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ------------------------------------------------------------------------------
# Reading law
# ------------------------------------------------------------------------------

def reading_c(mu, design):
    return design.slope_c * mu + design.offset_c


def corrected_c(mu, correction):
    return correction.c0 + (correction.c1 + correction.c2 * mu) * mu


def mu_from_reading(code_reading):
    """mu of a 13-bit conversion result."""
    if isinstance(code_reading, bool) or not isinstance(code_reading, int):
        raise TrimError(f"conversion result {code_reading!r} is not an integer")
    if not 0 < code_reading < FULL_SCALE - 1:
        raise TrimError(f"conversion result {code_reading} is empty or saturated")
    return code_reading / FULL_SCALE


# ------------------------------------------------------------------------------
# Trim code
# ------------------------------------------------------------------------------

def _ratio(mu, design):
    # VPTAT/VREF behind a period ratio: mu = (x + d)/(1 + d)
    return mu * (1 + design.delay_share) - design.delay_share


def exact_code(mu_read, code_read, design):
    """Unrounded trim code that brings mu_read to the design's target."""
    if not _finite(mu_read):
        raise TrimError(f"reading {mu_read!r} is not a finite number")
    if isinstance(code_read, bool) or not isinstance(code_read, int) or not 0 <= code_read < CODES:
        raise TrimError(f"code at the reading {code_read!r} is not one of 0 to {CODES - 1}")
    if not 0 < mu_read < 1:
        raise TrimError(f"reading mu = {mu_read} is outside 0 to 1")

    ratio_read = _ratio(mu_read, design)
    ratio_target = _ratio(design.mu_target, design)
    if ratio_read <= 0:
        raise TrimRangeError(f"reading mu = {mu_read} is below the comparator delay share")

    # The taps are spaced geometrically, so VPTAT/VREF at code k is (1 + step)^(k - 16)
    # times its centre value. A linear law would ask for 0.2 code too many at the ends.
    return code_read + math.log(ratio_target / ratio_read) / math.log1p(design.step)


def trim_code(mu_read, code_read, design):
    """Trim code for a part that read mu_read at code_read, soaked at 27 C."""
    code = exact_code(mu_read, code_read, design)
    if not -0.5 <= code < CODES - 0.5:
        raise TrimRangeError(
            f"reading mu = {mu_read:.6f} at code {code_read} needs code {code:.1f}, "
            f"outside 0 to {CODES - 1}")
    return min(CODES - 1, max(0, int(math.floor(code + 0.5))))


def bench_code(mu_read, code_read, design):
    """Code that a bench applies, and whether the part lies outside the trim range.

    The procedure rejects a part outside the range, but a bench still applies the
    nearest end code, so that its row shows how far the part misses.
    """
    try:
        return trim_code(mu_read, code_read, design), False
    except TrimRangeError:
        return (0 if exact_code(mu_read, code_read, design) < 0 else CODES - 1), True


def residual_c(mu_trimmed, design):
    """Reading offset at 27 C left by the trim, against the typical part."""
    return design.slope_c * (mu_trimmed - design.mu_target)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    from pantherm.constants import DESIGN

    parser = argparse.ArgumentParser(
        prog="python3 -m pantherm.trim",
        description="Trim code from one conversion at 27 C.")
    parser.add_argument("reading", type=int, help="13-bit conversion result at 27 C")
    parser.add_argument("--code", type=int, default=CENTRE_CODE,
                        help="trim code applied during the reading (default 16)")
    args = parser.parse_args(argv)

    try:
        code = trim_code(mu_from_reading(args.reading), args.code, DESIGN)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
