# ==============================================================================
# reading.py    host temperature from a conversion result
# ==============================================================================

import argparse
import re
import sys

from pantherm.trim import FULL_SCALE, TrimError, corrected_c, reading_c


class ReadingError(TrimError):
    pass


def parse_result(text):
    """mu of a 13-bit conversion result given as decimal text."""
    if not re.fullmatch(r"[+-]?[0-9]+", text):
        raise ReadingError(f"conversion result {text!r} is not a decimal integer")
    result = int(text)
    if not 0 <= result < FULL_SCALE:
        raise ReadingError(
            f"conversion result {result} is outside the 13-bit range 0 to {FULL_SCALE - 1}")
    if result == 0:
        raise ReadingError("conversion result 0 is empty")
    if result == FULL_SCALE - 1:
        raise ReadingError(f"conversion result {result} is saturated")
    return result / FULL_SCALE


def temperature_c(text, design, correction, line=False):
    mu = parse_result(text)
    return reading_c(mu, design) if line else corrected_c(mu, correction)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None, design=None, correction=None):
    if design is None or correction is None:
        from pantherm.constants import CORRECTION, DESIGN
        design = DESIGN if design is None else design
        correction = CORRECTION if correction is None else correction

    parser = argparse.ArgumentParser(
        prog="python3 -m pantherm.reading",
        description="Temperature of a trimmed part from one conversion result.")
    parser.add_argument("result", help="13-bit conversion result")
    parser.add_argument("--line", action="store_true",
                        help="read with the specification's line in place of the corrected law")
    args = parser.parse_args(argv)

    try:
        temp = temperature_c(args.result, design, correction, args.line)
    except TrimError as error:
        print(f"reading: {error}", file=sys.stderr)
        return 2
    print(f"{temp:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
