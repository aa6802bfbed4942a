#!/usr/bin/env python3
# ==============================================================================
# spread.py    one mismatch sample trimmed, read at both ends
# ==============================================================================
"""Command bench of signoff, run outside CI by `make spread`.

The sample is soaked at 27 C, 3.3 V and 1.2 V at code 16, trimmed, and read
at -40 and 125 C at the corner's supplies. Each reading is given by the line
and by the corrected law, from the same run. A sample outside the trim range
gets the nearest end code, so its error is still shown.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.constants import CORRECTION, DESIGN                    # noqa: E402
from pantherm.sim import measure_mu                                  # noqa: E402
from pantherm.trim import CENTRE_CODE, bench_code, corrected_c, reading_c  # noqa: E402

SOAK_TEMP = 27
SOAK_VDD  = 3.3
SOAK_VDDD = 1.2
ENDS      = {"cold": -40, "hot": 125}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    soak = measure_mu(header, netlist, folder, "soak", SOAK_TEMP, SOAK_VDD, SOAK_VDDD, CENTRE_CODE)
    print(f"untrimmed_c = {reading_c(soak['mu'], DESIGN) - SOAK_TEMP:.4f}")
    code, outside = bench_code(soak["mu"], CENTRE_CODE, DESIGN)
    print(f"code = {code}")
    print(f"out_of_range = {int(outside)}")

    reads = {name: measure_mu(header, netlist, folder, name, temp, vdd, vddd, code)["mu"]
             for name, temp in ENDS.items()}
    for name, temp in ENDS.items():
        print(f"error_{name}_c = {reading_c(reads[name], DESIGN) - temp:.4f}")
    for name, temp in ENDS.items():
        print(f"error_corrected_{name}_c = {corrected_c(reads[name], CORRECTION) - temp:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
