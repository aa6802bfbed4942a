#!/usr/bin/env python3
# ==============================================================================
# lock.py    oscillator lock near mu = 2/3
# ==============================================================================
"""Command bench of signoff, run outside CI by `make lock`.

Near mu = 2/3 the PTAT oscillator makes two periods in the time of three
reference periods, the ratio at which the pair is most likely to pull into
lock through the shared bias and supply. Long runs on a grid of 0.02 C are
placed around the aimed crossing until two neighbours lie on either side of
2/3, and mu across them shows whether it still follows the reading law.
Two runs go in parallel, one ngspice thread each.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.constants import DESIGN                                # noqa: E402
from pantherm.lock import crossing, locked, mu_slope, next_temps     # noqa: E402
from pantherm.sim import measure_mu                                  # noqa: E402
from pantherm.trim import CENTRE_CODE                                # noqa: E402

PERIODS  = 40
STEP_C   = 0.02
SLOPE_C  = 0.1     # second run of the first pair, for the local slope of mu
MAX_RUNS = 10
WORKERS  = 2
TARGET   = 2 / 3


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    results = {}

    def one(job):
        index, temp = job
        return temp, measure_mu(header, netlist, folder, f"t{index}", temp, vdd, vddd,
                                CENTRE_CODE, periods=PERIODS)["mu"]

    def run(temps):
        jobs = list(enumerate(temps, len(results)))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for temp, mu in pool.map(one, jobs):
                results[temp] = mu
                print(f"run at {temp:.2f} C, mu {mu:.7f}", file=sys.stderr, flush=True)

    # first pair on the grid, at the law's crossing and a little above it
    centre = round(round((DESIGN.slope_c * TARGET + DESIGN.offset_c) / STEP_C) * STEP_C, 2)
    run([centre, round(centre + SLOPE_C, 2)])

    # grid runs nearest the aimed crossing, two at a time
    found = crossing(list(results), list(results.values()), STEP_C, TARGET)
    while found is None:
        if len(results) >= MAX_RUNS:
            print(f"no pair of runs {STEP_C} C apart crosses mu = 2/3 within {MAX_RUNS} runs",
                  file=sys.stderr)
            return 1
        count = min(WORKERS, MAX_RUNS - len(results))
        run(next_temps(list(results), list(results.values()), STEP_C, DESIGN.slope_c, count, TARGET))
        found = crossing(list(results), list(results.values()), STEP_C, TARGET)

    # lock decision on the grid runs at and beside the crossing
    (low, mu_low), (high, mu_high) = found
    middle = (low + high) / 2
    near = sorted(t for t in results if abs(t - middle) <= 1.5 * STEP_C + 1e-9)
    slope = mu_slope(near, [results[t] for t in near])

    print(f"runs = {len(results)}")
    for index, temp in enumerate(sorted(results)):
        print(f"temp_{index}_c = {temp:.2f}")
        print(f"mu_{index} = {results[temp]:.7f}")
    print(f"below_c = {low:.2f}")
    print(f"above_c = {high:.2f}")
    print(f"mu_below = {mu_low:.7f}")
    print(f"mu_above = {mu_high:.7f}")
    print(f"nearest_gap_ppm = {min(abs(mu - TARGET) for mu in results.values()) * 1e6:.2f}")
    print(f"slope_runs = {len(near)}")
    print(f"slope_ppm_per_c = {slope * 1e6:.2f}")
    print(f"law_ppm_per_c = {1e6 / DESIGN.slope_c:.2f}")
    held = locked(near, [results[t] for t in near], DESIGN.slope_c)
    print(f"locked = {int(held)}")

    # plain statement for the record
    verdict = "lock" if held else "do not lock"
    print(f"The oscillators {verdict}. mu crosses 2/3 between {low:.2f} and {high:.2f} C "
          f"({mu_low:.7f} and {mu_high:.7f}) and rises over the {len(near)} grid runs there by "
          f"{slope * 1e6:.0f} ppm/C, against {1e6 / DESIGN.slope_c:.0f} ppm/C of the reading law. "
          f"A lock range narrower than the {STEP_C} C step, between these two runs, is not excluded.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
