#!/usr/bin/env python3
# ==============================================================================
# reading.py    reading error after one trim at 27 C
# ==============================================================================
"""Command bench of signoff: trims the part at 27 C, then reads it.

The trim run keeps the corner's process and mismatch but soaks at 27 C with
VDDA 3.3 V and VDDD 1.2 V, as on the tester. The reading run takes the
row's temperature and the corner's supplies, so supply error is not trimmed
out.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.constants import CORRECTION, DESIGN                    # noqa: E402
from pantherm.netlist import NetlistError, require_extracted         # noqa: E402
from pantherm.sim import measure_mu                                  # noqa: E402
from pantherm.trim import (CENTRE_CODE, corrected_c, reading_c,      # noqa: E402
                           trim_code)

SOAK_TEMP = 27
SOAK_VDD  = 3.3
SOAK_VDDD = 1.2


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    # the reading row holds only on the drawn converters
    try:
        require_extracted(netlist, "ramp_pair")
    except NetlistError as error:
        print(f"reading: {error}", file=sys.stderr)
        return 1

    soak = measure_mu(header, netlist, folder, "soak", SOAK_TEMP, SOAK_VDD, SOAK_VDDD, CENTRE_CODE)
    code = trim_code(soak["mu"], CENTRE_CODE, DESIGN)
    # At the soak's own condition and code the reading is the same simulation.
    if (temp, vdd, vddd, code) == (SOAK_TEMP, SOAK_VDD, SOAK_VDDD, CENTRE_CODE):
        read = soak
    else:
        read = measure_mu(header, netlist, folder, "read", temp, vdd, vddd, code)

    print(f"trim_code = {code}")
    print(f"mu = {read['mu']:.7f}")
    print(f"error_c = {reading_c(read['mu'], DESIGN) - temp:.4f}")
    print(f"error_corrected_c = {corrected_c(read['mu'], CORRECTION) - temp:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
