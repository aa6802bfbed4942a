#!/usr/bin/env python3
# ==============================================================================
# model.py    real-number model against the transistors
# ==============================================================================
"""Command bench of signoff: the model's reading against the transistors' reading.

The model's figures come only from block runs at the row's corner and
temperature, never from the period run of pantherm_analog that it is
compared with.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.block_runs import block_figures, measure_strings           # noqa: E402
from pantherm.constants import DESIGN                                   # noqa: E402
from pantherm.model import (ModelError, code_reading_c, compile_model,  # noqa: E402
                            plusargs, resolution_c, run_model)
from pantherm.netlist import NetlistError, require_extracted            # noqa: E402
from pantherm.sim import SimulationError, measure_mu                    # noqa: E402
from pantherm.trim import CENTRE_CODE, reading_c                        # noqa: E402

# The resolution is taken over 2 C, because the code moves by about 19 counts
# a degree and one count of quantisation would blur a 1 C span by 5%.
RESOLUTION_TEMP = 125
RESOLUTION_SPAN = (124, 126)

# The transistor run keeps the bench's own priority. The two ramp_pair runs go
# beside it at the lowest, so they take only cores that the sign-off leaves idle.
BESIDE = 19


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    code = CENTRE_CODE

    try:
        require_extracted(netlist, "ramp_pair")
    except NetlistError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            # transistors
            transistor_run = pool.submit(measure_mu, header, netlist, folder, "transistor",
                                         temp, vdd, vddd, code)

            # model
            figures = block_figures(header, netlist, folder, temp, vdd, vddd, code, nice=BESIDE)
            image = compile_model(folder)
            model_code = run_model(image, plusargs(figures, temp, code, DESIGN.step))
            transistor = transistor_run.result()

        # model a degree either side, VPTAT and VREF from operating points
        # The converters' law is held at 125 C. Its drift over a degree moves
        # both converters alike, so it leaves mu all but unchanged.
        span_codes = []
        if temp == RESOLUTION_TEMP:
            for span_temp in RESOLUTION_SPAN:
                strings = measure_strings(header, netlist, folder, f"strings_{span_temp}",
                                          span_temp, vdd, vddd, code)
                span_figures = dict(figures, vptat=strings["vptat"], vref=strings["vref"])
                span_codes.append((span_temp, run_model(
                    image, plusargs(span_figures, span_temp, code, DESIGN.step))))
    except (SimulationError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    model_c = code_reading_c(model_code, DESIGN)
    transistor_c = reading_c(transistor["mu"], DESIGN)

    for name in ("vptat", "vref"):
        print(f"{name} = {figures[name]:.6f}")
    for name in ("a_ptat", "b_ptat", "a_ref", "b_ref"):
        print(f"{name} = {figures[name]:.6e}")
    print(f"trim_code = {code}")
    print(f"model_code = {model_code}")
    print(f"model_reading_c = {model_c:.4f}")
    print(f"transistor_mu = {transistor['mu']:.7f}")
    print(f"transistor_reading_c = {transistor_c:.4f}")
    print(f"agree_c = {model_c - transistor_c:.4f}")
    if span_codes:
        for span_temp, span_code in span_codes:
            print(f"model_code_{span_temp} = {span_code}")
        try:
            print(f"resolution_c = {resolution_c(*span_codes):.5f}")
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
