#!/usr/bin/env python3
# ==============================================================================
# trim.py    trim coverage of one mismatch sample
# ==============================================================================
"""Command bench of signoff: one reading at code 16, then the trimmed part.

The code applied is the one that the trim procedure returns, so the residual
judges the procedure and the tap tree together.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.constants import DESIGN                                # noqa: E402
from pantherm.sim import measure_mu                                  # noqa: E402
from pantherm.trim import (CENTRE_CODE, CODES, TrimRangeError, exact_code,  # noqa: E402
                           reading_c, residual_c, trim_code)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    untrimmed = measure_mu(header, netlist, folder, "untrimmed", temp, vdd, vddd, CENTRE_CODE)
    print(f"untrimmed_c = {reading_c(untrimmed['mu'], DESIGN) - temp:.4f}")

    # A part outside the trim range is rejected by the procedure. The bench
    # still applies the nearest end code, so the row shows how far it misses.
    try:
        code = trim_code(untrimmed["mu"], CENTRE_CODE, DESIGN)
        print("out_of_range = 0")
    except TrimRangeError:
        code = 0 if exact_code(untrimmed["mu"], CENTRE_CODE, DESIGN) < 0 else CODES - 1
        print("out_of_range = 1")
    trimmed = measure_mu(header, netlist, folder, "trimmed", temp, vdd, vddd, code)
    print(f"code = {code}")
    print(f"residual_c = {residual_c(trimmed['mu'], DESIGN):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
