#!/usr/bin/env python3
# ==============================================================================
# record_noise.py    reading noise estimate from .noise runs
# ==============================================================================
"""Writes doc/records/noise.md. Needs doc/records/periods.csv (make periods).

Usage: python3 tools/record_noise.py
"""

import csv
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.constants import DESIGN                                      # noqa: E402
from pantherm.noise import (NoiseError, charge_edge, comparator_edge,      # noqa: E402
                            conversion_counts, larger, quadrature, read_raw,
                            rppd_noise, spectrum, window_average)
from pantherm.records import write_failure                               # noqa: E402
from pantherm.sim import ROOT, SimulationError, log_figures               # noqa: E402
from pantherm.trim import FULL_SCALE                                       # noqa: E402

TEMPS   = (-40, 27, 125)
RECORDS = ROOT / "doc" / "records"
PERIODS = RECORDS / "periods.csv"
OUTPUT  = RECORDS / "noise.md"
FOLDER  = "build/records/noise"
COMMAND = ("signoff sim -j 2 records/records.toml noise_comparator noise_charge --corner tt "
           f"--at temp={','.join(str(temp) for temp in TEMPS)} --samples 0 --out {FOLDER}")

# analysed band of every .noise run, and the lowest frequency counted: a
# reading is taken as one of a series within a second, slower wander as drift
LOW  = 1.0
HIGH = 100e9


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_periods(path=PERIODS):
    """Tp, Tr, mu and ramp time per volt at each temperature of the period record."""
    if not Path(path).exists():
        raise RecordError(f"{path} is missing; run make periods first")
    rows = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                rows[int(row["temp_c"])] = {
                    "tp": float(row["tp_ns"]) * 1e-9,
                    "tr": float(row["tr_ns"]) * 1e-9,
                    "mu": float(row["mu"]),
                    "per_volt": float(row["ramp_ns_per_v"]) * 1e-9,
                }
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: garbled row {row}") from None
    missing = [temp for temp in TEMPS if temp not in rows]
    if missing:
        raise RecordError(f"{path}: no row at {missing} C")
    return rows


def run_folder(bench, temp):
    return ROOT / FOLDER / "spec" / bench / f"tt_temp_{float(temp)}"


def run_figures(bench, temp, names):
    log = run_folder(bench, temp) / "run.log"
    if not log.exists():
        raise RecordError(f"{log} is missing")
    try:
        return log_figures(log.read_text(errors="replace"), names)
    except SimulationError as error:
        raise RecordError(f"{log}: {error}") from None


def raw(bench, temp, name):
    path = run_folder(bench, temp) / f"{name}.raw"
    return read_raw(path), path


# ------------------------------------------------------------------------------
# One temperature
# ------------------------------------------------------------------------------

def estimate(temp, periods):
    period = periods[temp]
    slope = 1 / period["per_volt"]
    gate = FULL_SCALE * period["tp"]
    result = {"temp": temp, "slope": slope, "gate": gate, "rppd": {}}

    # comparator alone at its trip point
    bias = run_figures("noise_comparator", temp, ("outp_v", "outr_v"))
    for name, value in bias.items():
        if abs(value - 1.65) > 0.05:
            raise RecordError(f"comparator output {name} = {value} V is not at its trip point")
    for converter, label, chop in (("ptat", "PTAT", 1 / period["tp"]),
                                   ("ref", "VREF", 1 / period["tr"])):
        vectors, path = raw("noise_comparator", temp, f"noise_comparator_{converter}")
        frequency, output = spectrum(vectors, "onoise_spectrum", path)
        _, referred = spectrum(vectors, "inoise_spectrum", path)
        volts, jitter = comparator_edge(frequency, output, referred, chop, HIGH, slope)
        result[f"comparator_v_{converter}"] = volts
        result[f"comparator_t_{converter}"] = jitter
        result["rppd"][f"comparator output, {label} (V)"] = rppd_noise(vectors, LOW, HIGH, path)

    # charge copy with the core behind it
    current = run_figures("noise_charge", temp, ("charge_ua",))["charge_ua"] * 1e-6
    if not 1e-6 < current < 5e-6:
        raise RecordError(f"charge current {current} A is outside 1 to 5 uA")
    result["current"] = current
    vectors, path = raw("noise_charge", temp, "noise_charge_current")
    frequency, density = spectrum(vectors, "onoise_spectrum", path)
    result["charge_t_ptat"] = charge_edge(frequency, density, period["tp"] / 2, current, LOW, HIGH)
    result["charge_t_ref"] = charge_edge(frequency, density, period["tr"] / 2, current, LOW, HIGH)
    result["rppd"]["PTAT charge current (A)"] = rppd_noise(vectors, LOW, HIGH, path)

    # ratios over the gate
    vectors, path = raw("noise_charge", temp, "noise_charge_ratio")
    frequency, density = spectrum(vectors, "onoise_spectrum", path)
    result["current_ratio"] = window_average(frequency, density, gate, LOW, HIGH)
    result["rppd"]["IREF/IPTAT (1)"] = rppd_noise(vectors, LOW, HIGH, path)

    vectors, path = raw("noise_charge", temp, "noise_voltage_ratio")
    frequency, density = spectrum(vectors, "onoise_spectrum", path)
    result["voltage_ratio"] = window_average(frequency, density, gate, LOW, HIGH)
    result["rppd"]["VPTAT/VREF (1)"] = rppd_noise(vectors, LOW, HIGH, path)

    # one conversion, in counts
    mu, period_ref = period["mu"], period["tr"]
    edge_ptat = quadrature(result["comparator_t_ptat"], result["charge_t_ptat"])
    edge_ref = quadrature(result["comparator_t_ref"], result["charge_t_ref"])
    result["edge_ptat"], result["edge_ref"] = edge_ptat, edge_ref
    result["counts_comparator"] = conversion_counts(
        result["comparator_t_ptat"], result["comparator_t_ref"], period_ref, mu)
    result["counts_charge_edges"] = conversion_counts(
        result["charge_t_ptat"], result["charge_t_ref"], period_ref, mu)
    result["counts_charge_gate"] = FULL_SCALE * mu * result["current_ratio"]
    result["counts_charge"] = larger(result["counts_charge_edges"], result["counts_charge_gate"])
    result["counts_voltage"] = FULL_SCALE * result["voltage_ratio"]
    result["counts"] = quadrature(result["counts_comparator"], result["counts_charge"],
                                  result["counts_voltage"])
    result["reading_c"] = DESIGN.slope_c * result["counts"] / FULL_SCALE
    return result


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def render(results, cpu, wall):
    lines = [
        "# Reading noise estimate",
        "",
        "Generated by `make noise` (tools/record_noise.py). Do not edit by hand.",
        "",
        f"Command: `{COMMAND}`, then the estimate from its spectra and from the record",
        '"Oscillator periods and conversion time" (`make periods`).',
        "",
        "This is an estimate. ngspice has no periodic noise analysis and its devices are",
        "silent in transient, so every figure below comes from .noise analyses at a DC",
        "operating point, typical corner (3.3 V, 1.2 V), on the schematic. The comparator",
        "is simulated alone at its trip point (output held at VDDA/2 by a loop that is",
        "open at every analysed frequency), with the first gates of its phase driver as",
        "load and without the wiring of the extracted ramp_pair. The charge copies of",
        "both converters are simulated with bandgap and trim behind them, their drains",
        "held at 1.6 V. The comparator tail copies are not on VBP and VBPC there.",
        f"Spectra run from {LOW:g} Hz to {HIGH / 1e9:g} GHz, 10 points a decade.",
        "The ramp slope and the periods come from the period record (ramp_pair",
        "extracted).",
        "",
        "## Assumptions",
        "",
        "- Comparator noise below the oscillation frequency enters the two half-periods",
        "  with opposite signs and cancels over each period. Its output noise is",
        "  integrated from that frequency up and referred to the input by the gain there.",
        "- A trip error is the input noise over the ramp slope. A charge error is the",
        "  charge current noise integrated over one half-period, over the current.",
        "- Edge errors of different half-periods are independent. The gate spans 16384",
        "  PTAT half-periods and the count 16384·mu VREF half-periods, and their errors",
        "  add in quadrature: counts = sqrt(16384·σp² + 16384·mu·σr²)/Tr.",
        "- The charge copy of the VREF converter has the noise of the PTAT copy.",
        "- Flicker noise is not independent from edge to edge. The charge term is",
        "  therefore also taken as the noise of IREF/IPTAT averaged over the gate, in",
        "  which the core's noise, common to both copies, cancels, and the larger of the",
        "  two is used. VPTAT/VREF is averaged over the gate in the same way.",
        f"- Noise below {LOW:g} Hz is counted as drift, not as reading noise.",
        "- The count quantisation (one count, 0.053 C) is not included.",
        "",
        "## Poly resistor check",
        "",
        "The rppd resistors must make noise in .noise, or every figure would read low.",
        "The next table gives the integrated output noise of all rppd elements in each",
        "analysis. The record fails when any is zero or not a number.",
        "",
        "| Temperature (C) | Analysis (output unit) | rppd elements | rppd noise, rms |",
        "|---|---|---|---|",
    ]
    for result in results:
        for analysis, (rms, count) in result["rppd"].items():
            lines.append(f"| {result['temp']} | {analysis} | {count} | {rms:.3e} |")

    lines += [
        "",
        "## Edge jitter",
        "",
        "The jitter of one edge is given in the next table for the PTAT (P) and VREF (R)",
        "converters.",
        "",
        "| Temperature (C) | Ramp slope (V/us) | Comparator noise P, R (uV rms) "
        "| Comparator jitter P, R (ps) | Charge current (uA) | Charge jitter P, R (ps) "
        "| Edge jitter P, R (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result['temp']} | {result['slope'] * 1e-6:.3f} "
            f"| {result['comparator_v_ptat'] * 1e6:.0f}, {result['comparator_v_ref'] * 1e6:.0f} "
            f"| {result['comparator_t_ptat'] * 1e12:.0f}, {result['comparator_t_ref'] * 1e12:.0f} "
            f"| {result['current'] * 1e6:.3f} "
            f"| {result['charge_t_ptat'] * 1e12:.0f}, {result['charge_t_ref'] * 1e12:.0f} "
            f"| {result['edge_ptat'] * 1e12:.0f}, {result['edge_ref'] * 1e12:.0f} |")

    lines += [
        "",
        "## One 13-bit conversion",
        "",
        "The next table gives the code noise of one conversion (8192 PTAT periods) in",
        f"counts rms by cause, and the reading noise through T = {DESIGN.slope_c:.2f}·mu "
        f"{DESIGN.offset_c:+.2f} C.",
        "",
        "| Temperature (C) | Gate (ms) | Comparator | Charge, edges | Charge, gate average "
        "| VPTAT/VREF, gate average | Total (counts rms) | Reading (C rms) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result['temp']} | {result['gate'] * 1e3:.3f} | {result['counts_comparator']:.4f} "
            f"| {result['counts_charge_edges']:.4f} | {result['counts_charge_gate']:.4f} "
            f"| {result['counts_voltage']:.4f} | {result['counts']:.4f} "
            f"| {result['reading_c']:.4f} |")

    worst = max(results, key=lambda result: result["reading_c"])
    lines += [
        "",
        f"The largest estimate is {worst['reading_c']:.3f} C rms at {worst['temp']} C.",
        "",
        f"CPU time of the signoff sim run, ngspice included: {cpu:.1f} s ({wall:.0f} s wall, "
        "two ngspice runs at a time).",
        "",
    ]
    return "\n".join(lines)


def main():
    periods = read_periods()

    log = ROOT / "build" / "records" / "noise.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with open(log, "w") as handle:
        status = subprocess.run(shlex.split(COMMAND), cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    wall = time.time() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if status != 0:
        raise RecordError(f"signoff sim exited with {status}, see {log}")

    results = [estimate(temp, periods) for temp in TEMPS]
    OUTPUT.write_text(render(results, cpu, wall))
    for result in results:
        for analysis, (rms, count) in result["rppd"].items():
            print(f"{result['temp']:>4} C: rppd noise in {analysis}: {rms:.3e} rms, "
                  f"{count} elements")
        print(f"{result['temp']:>4} C: {result['counts']:.4f} counts rms, "
              f"{result['reading_c']:.4f} C rms (estimate)")
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, NoiseError) as error:
        write_failure(OUTPUT, "Reading noise estimate", "noise", COMMAND, error)
        print(f"record_noise: {error}", file=sys.stderr)
        sys.exit(1)
