#!/usr/bin/env python3
# ==============================================================================
# transfer.py    model transfer curve after one trim
# ==============================================================================
"""Command bench of signoff: the model's reading from -40 to 125 C at one corner.

Block runs at -40, 27 and 125 C with the corner's supplies give the model's
figures and their tc1 and tc2 about 27 C. The part is trimmed on the model at
27 C with the tester's supplies, as the reading bench does, and then read in
5 C steps. The points go to transfer.csv in the run folder.
"""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.block_runs import block_figures                           # noqa: E402
from pantherm.constants import DESIGN                                   # noqa: E402
from pantherm.model import (FIGURES, ModelError, code_reading_c,        # noqa: E402
                            compile_model, fit_temperature, plusargs, run_model,
                            worst_error)
from pantherm.netlist import NetlistError, require_extracted            # noqa: E402
from pantherm.sim import SimulationError                                # noqa: E402
from pantherm.trim import CENTRE_CODE, TrimError, mu_from_reading, trim_code  # noqa: E402

FIT_TEMPS = (-40, 27, 125)
REF_TEMP  = 27
SOAK_VDD  = 3.3
SOAK_VDDD = 1.2
SWEEP     = range(-40, 126, 5)
COLUMNS   = ("corner", "temp_c", "code", "reading_c", "error_c")


def temperature_figures(per_temp):
    """Figures at REF_TEMP with their tc1 and tc2, from the runs at FIT_TEMPS."""
    figures = {}
    for name in FIGURES:
        value, tc1, tc2 = fit_temperature([(temp, per_temp[temp][name]) for temp in FIT_TEMPS],
                                          REF_TEMP)
        figures.update({name: value, f"{name}_tc1": tc1, f"{name}_tc2": tc2})
    return figures


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    try:
        require_extracted(netlist, "ramp_pair")
    except NetlistError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    try:
        # block runs at the corner's supplies
        per_temp = {temp: block_figures(header, netlist, folder, temp, vdd, vddd, CENTRE_CODE,
                                        prefix=f"t{temp}_")
                    for temp in FIT_TEMPS}
        figures = temperature_figures(per_temp)

        # soak on the tester's supplies
        if (vdd, vddd) == (SOAK_VDD, SOAK_VDDD):
            soak = per_temp[REF_TEMP]
        else:
            soak = block_figures(header, netlist, folder, REF_TEMP, SOAK_VDD, SOAK_VDDD,
                                 CENTRE_CODE, prefix="soak_")

        image = compile_model(folder)
        soak_code = run_model(image, plusargs(soak, REF_TEMP, CENTRE_CODE, DESIGN.step))
        code = trim_code(mu_from_reading(soak_code), CENTRE_CODE, DESIGN)

        rows = []
        for temp in SWEEP:
            reading_code = run_model(image, plusargs(figures, temp, code, DESIGN.step,
                                                     ref_temp_c=REF_TEMP))
            reading = code_reading_c(reading_code, DESIGN)
            rows.append((corner, temp, reading_code, reading, reading - temp))
    except (SimulationError, ModelError, TrimError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    with open(Path(folder) / "transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[0], row[1], row[2], f"{row[3]:.4f}", f"{row[4]:.4f}"])

    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.6e}")
    print(f"soak_code = {soak_code}")
    print(f"trim_code = {code}")
    worst_temp, worst = worst_error((row[1], row[4]) for row in rows)
    print(f"worst_error_c = {worst:.4f}")
    print(f"worst_temp_c = {worst_temp}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
