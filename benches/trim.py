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
from pantherm.trim import CENTRE_CODE, bench_code, reading_c, residual_c  # noqa: E402


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    untrimmed = measure_mu(header, netlist, folder, "untrimmed", temp, vdd, vddd, CENTRE_CODE)
    print(f"untrimmed_c = {reading_c(untrimmed['mu'], DESIGN) - temp:.4f}")

    code, outside = bench_code(untrimmed["mu"], CENTRE_CODE, DESIGN)
    print(f"out_of_range = {int(outside)}")
    # At code 16 the trimmed part is the same simulation as the untrimmed one.
    if code == CENTRE_CODE:
        trimmed = untrimmed
    else:
        trimmed = measure_mu(header, netlist, folder, "trimmed", temp, vdd, vddd, code)
    print(f"code = {code}")
    print(f"residual_c = {residual_c(trimmed['mu'], DESIGN):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
