#!/usr/bin/env python3
# ==============================================================================
# split_spread.py    post-trim reading spread split by source
# ==============================================================================
"""Runs outside CI. Usage:

  python3 tools/split_spread.py ops --corner tt --seeds 24 [--jobs 2] [--set hbt=wcs]
  python3 tools/split_spread.py comparators --seeds 8 [--jobs 2]
  python3 tools/split_spread.py charge --corner tt --seeds 24 [--jobs 2]
  python3 tools/split_spread.py report

Each run writes JSON under build/split. The report writes doc/records/split.md.
"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.constants import DESIGN                                          # noqa: E402
from pantherm.periods import WaveformError, period_ratio, read_wrdata          # noqa: E402
from pantherm.sim import (DISCARD, EXTRACTED, SimulationError, log_figures,     # noqa: E402
                          period_deck, run_ngspice)
from pantherm.split import (ENDS, SOAK_TEMP, SOAK_VDD, SOAK_VDDD, SplitError,  # noqa: E402
                            comparator_devices, corner_with, device_widths, mean_over,
                            mismatch_header, mismatch_only, ngspice_figures,
                            ratio_at, read_corners, root_sum_square, sigma,
                            sigma_uncertainty, trim_and_read)
from pantherm.trim import CENTRE_CODE, CODES, bench_code, reading_c             # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "pantherm.limits.toml"
OUT     = ROOT / "build" / "split"
RECORD  = ROOT / "doc" / "records" / "split.md"
BLOCKS  = {name: ROOT / "blocks" / f"{name}.spice" for name in ("bandgap", "trim")}
MODELS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TEMPS   = {"soak": SOAK_TEMP, **ENDS}

# ------------------------------------------------------------------------------
# Source groups of bandgap and trim
# ------------------------------------------------------------------------------
# Each group is a test on (block, instance, model). Seed 0 is the typical part,
# with every switch off, against which each sample's error is taken.
GROUPS = {
    "q12":     ("Q1 and Q2 arrays",
                lambda block, name, model: block == "bandgap" and name.startswith(("XQ1_", "XQ2_"))),
    "q3":      ("Q3 array",
                lambda block, name, model: block == "bandgap" and name.startswith("XQ3_")),
    "pmos":    ("PMOS mirror and cascodes of the core",
                lambda block, name, model: block == "bandgap"
                and name in ("XMP1", "XMP2", "XMPC1", "XMPC2")),
    "nmos":    ("NMOS pair and cascodes",
                lambda block, name, model: block == "bandgap"
                and name in ("XMN1", "XMN2", "XMNC1", "XMNC2")),
    "copies":  ("PTAT copies into the strings",
                lambda block, name, model: block == "trim"
                and name.startswith(("XMPREF", "XMPCREF", "XMPPT", "XMPCPT"))),
    "rppd":    ("rppd resistors",
                lambda block, name, model: model == "rppd"),
    "all":     ("All sources of bandgap and trim",
                lambda block, name, model: True),
}


def none_switched(block, name, model):
    return False


def block_cells(folder, keep):
    """Copies of bandgap and trim with mismatch only where keep is true."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for block, source in BLOCKS.items():
        text = mismatch_only(source.read_text(),
                             lambda name, model, block=block: keep(block, name, model))
        path = folder / f"{block}.spice"
        path.write_text(f"* {block} from {source.relative_to(ROOT)}, mismatch switched by group\n"
                        + text)
        paths.append(path)
    return paths


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Operating points of bandgap and trim
# ------------------------------------------------------------------------------

def op_deck(header, cells, corner):
    """Soak at 27 C and 3.3 V, then -40 and 125 C at the corner's VDDA; every tap printed."""
    trim_pins = " ".join("vddd" if CENTRE_CODE >> bit & 1 else "0" for bit in range(4, -1, -1))
    lines = [f"pantherm split op, bandgap and trim", header.rstrip(),
             *(f".include {path}" for path in cells),
             "vdda vdda 0 3.3", f"vddd vddd 0 {SOAK_VDDD}",
             "XBG vdda vddd 0 0 vbp vbpc e3 bandgap",
             f"XTRIM vdda vddd 0 vbp vbpc e3 vref vptat {trim_pins} trim",
             "* bias guesses as in the period bench",
             ".nodeset v(vbp)=2.0 v(vbpc)=1.75 v(vref)=1.04",
             ".control"]
    for point, temp in TEMPS.items():
        vdd = SOAK_VDD if point == "soak" else corner["vdd"]
        lines += [f"alter vdda dc={vdd}", f"option temp={temp}", "op",
                  f"let {point}_vref = v(vref)", f'echo "{point}_vref = $&{point}_vref"']
        for code in range(CODES):
            for string in ("t", "r"):
                name = f"{point}_{string}{code:02d}"
                lines += [f"let {name} = v(xtrim.{string}{code:02d})", f'echo "{name} = $&{name}"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def op_names():
    return [f"{point}_{item}" for point in TEMPS
            for item in ["vref"] + [f"{string}{code:02d}" for string in "tr" for code in range(CODES)]]


def run_op(job):
    """One sample; a failed run is kept as its message, so the others still count."""
    try:
        return solve_op(job)
    except (SimulationError, SplitError) as error:
        return job[0], job[2], job[3], None, str(error)


def solve_op(job):
    corner_name, corner, group, seed = job
    folder = OUT / "ops" / corner_name / group / f"seed_{seed}"
    keep = none_switched if seed == 0 else GROUPS[group][1]
    cells = block_cells(folder, keep)
    header = mismatch_header(corner, corner_name, seed, MODELS)
    before = cpu_seconds()
    log = run_ngspice(op_deck(header, cells, corner), folder, "op")
    cpu = cpu_seconds() - before
    figures = ngspice_figures(log.read_text(errors="replace"), op_names())
    # the trim code selects a tap of the VREF string as well as of the VPTAT one
    sample = {point: {"vref": [figures[f"{point}_r{code:02d}"] for code in range(CODES)],
                      "taps": [figures[f"{point}_t{code:02d}"] for code in range(CODES)]}
              for point in TEMPS}
    if not 0.9 < figures["soak_vref"] < 1.2:
        raise SplitError(f"{folder}: VREF {figures['soak_vref']:.3f} V, core not running")
    return corner_name, group, seed, sample, cpu


def command_ops(args):
    corners = read_corners(LIMITS)
    if args.corner not in corners:
        raise SplitError(f"corner {args.corner} is not in {LIMITS.name}")
    corner = corner_with(corners[args.corner], args.set)
    name = args.corner + "".join(f"_{item.replace('=', '_')}" for item in filter(None, args.set.split(",")))
    groups = args.groups.split(",") if args.groups else list(GROUPS)
    jobs = [(name, corner, "typical", 0)]
    jobs += [(name, corner, group, seed) for group in groups
             for seed in range(1, args.seeds + 1)]

    results = {"corner": name, "definition": corner, "seeds": args.seeds, "runs": {}}
    started = time.time()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for corner_name, group, seed, sample, cpu in pool.map(run_op, jobs):
            if sample is None:
                print(f"{corner_name} {group} seed {seed} failed: {cpu}")
                results.setdefault("failed", {}).setdefault(group, {})[str(seed)] = cpu
                continue
            results["runs"].setdefault(group, {})[str(seed)] = {"sample": sample, "cpu_s": cpu}
    results["wall_s"] = time.time() - started
    write_json(OUT / f"ops_{name}.json", results)


# ------------------------------------------------------------------------------
# Period runs with mismatch on the comparators alone
# ------------------------------------------------------------------------------

def comparator_cells(folder, seed):
    """bandgap and trim without mismatch, extracted ramp_pair with it on the comparators only."""
    if not EXTRACTED.exists():
        raise SplitError(f"no extracted ramp_pair at {EXTRACTED}; run make extract")
    extracted = EXTRACTED.read_text()
    chosen = comparator_devices(extracted)
    schematic = {key: 2 * width for key, width in
                 device_widths((ROOT / "blocks" / "comparator.spice").read_text()).items()}
    if device_widths(extracted, chosen) != schematic:
        raise SplitError("the devices found on comparator nets differ from two schematic comparators")

    keep = (lambda name, model: name in chosen) if seed else (lambda name, model: False)
    paths = block_cells(folder, none_switched)
    ramp = folder / "ramp_pair.spice"
    ramp.write_text(f"* ramp_pair from the extraction, mismatch on {len(chosen)} comparator devices\n"
                    + mismatch_only(extracted, keep))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {path}\n" for path in paths + [ramp]))
    return netlist, len(chosen)


def period_run(header, netlist, folder, name, temp, vdd, vddd, code):
    """One period run; also the mean of VPTAT and VREF over the measured window."""
    data_file = folder / f"{name}.dat"
    if data_file.exists():
        data_file.unlink()
    deck = period_deck(header, netlist, temp, vdd, vddd, code, data_file)
    deck = deck.replace(f"wrdata {data_file} v(osc_ptat) v(osc_ref)",
                        f"wrdata {data_file} v(osc_ptat) v(osc_ref) v(xanalog.vptat) v(xanalog.vref)")
    if "v(xanalog.vptat) v(xanalog.vref)" not in deck:
        raise SplitError("period deck no longer has the wrdata line that this run extends")
    before = cpu_seconds()
    log = run_ngspice(deck, folder, name)
    cpu = cpu_seconds() - before
    try:
        data = read_wrdata(data_file)
        period_ptat, period_ref, mu = period_ratio(data, "v(osc_ptat)", "v(osc_ref)",
                                                   vddd / 2, DISCARD, 4)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None
    dc = log_figures(log.read_text(errors="replace"), ("op_vptat", "op_vref"))
    time_axis = data[next(iter(data))]
    return {"mu": mu, "period_ptat": period_ptat, "period_ref": period_ref,
            "op_vptat": dc["op_vptat"], "op_vref": dc["op_vref"],
            "mean_vptat": mean_over(time_axis, data["v(xanalog.vptat)"], DISCARD),
            "mean_vref": mean_over(time_axis, data["v(xanalog.vref)"], DISCARD),
            "cpu_s": cpu}


def run_comparator_seed(job):
    seed, corner_name, corner = job
    folder = OUT / "comparators" / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist, count = comparator_cells(folder, seed)
    header = folder / "header.spice"
    header.write_text(mismatch_header(corner, corner_name, seed, MODELS))

    soak = period_run(header, netlist, folder, "soak", SOAK_TEMP, SOAK_VDD, SOAK_VDDD, CENTRE_CODE)
    code, outside = bench_code(soak["mu"], CENTRE_CODE, DESIGN)
    result = {"seed": seed, "devices": count, "code": code, "outside": outside, "soak": soak,
              "untrimmed_c": reading_c(soak["mu"], DESIGN) - SOAK_TEMP}
    for end, temp in ENDS.items():
        read = period_run(header, netlist, folder, end, temp, corner["vdd"], corner["vddd"], code)
        read["error_c"] = reading_c(read["mu"], DESIGN) - temp
        result[end] = read
    return result


def command_comparators(args):
    corner = read_corners(LIMITS)["tt"]
    jobs = [(seed, "tt", corner) for seed in range(0, args.seeds + 1)]
    started = time.time()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        runs = {str(result["seed"]): result for result in pool.map(run_comparator_seed, jobs)}
    write_json(OUT / "comparators_tt.json",
               {"corner": "tt", "seeds": args.seeds, "runs": runs, "wall_s": time.time() - started})


# ------------------------------------------------------------------------------
# Charge copies, through the charge_ratio bench
# ------------------------------------------------------------------------------

def command_charge(args):
    folder = OUT / f"charge_{args.corner}"
    command = ["signoff", "sim", "-j", str(args.jobs), "signoff/pantherm.toml", "charge_ratio",
               "--corner", args.corner, "--samples", str(args.seeds),
               "--out", str(folder.relative_to(ROOT))]
    before = cpu_seconds()
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    cpu = cpu_seconds() - before
    names = ("error_mid_pct", "drift_cold_pct", "drift_hot_pct")
    runs = {}
    for seed in range(1, args.seeds + 1):
        log = folder / "spec" / "charge_ratio" / f"{args.corner}_sample_{seed}" / "run.log"
        if not log.exists():
            raise SplitError(f"no log of charge_ratio sample {seed} at {log}")
        runs[str(seed)] = ngspice_figures(log.read_text(errors="replace"), names)
    write_json(OUT / f"charge_{args.corner}.json",
               {"corner": args.corner, "seeds": args.seeds, "command": " ".join(command),
                "cpu_s": cpu, "runs": runs})


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="post-trim spread split by source")
    parser.add_argument("what", choices=("ops", "comparators", "charge", "report"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=24)
    parser.add_argument("--groups", default="")
    parser.add_argument("--set", default="", help="corner settings changed, such as hbt=wcs,vdd=3.0")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    {"ops": command_ops, "comparators": command_comparators, "charge": command_charge,
     "report": command_report}[args.what](args)
    return 0


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

CORNERS = ("tt", "ss_cold", "ff_hot")
SPREAD  = ROOT / "doc" / "records" / "spread.md"


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SplitError(f"cannot read {path}: {error}") from None


def spread_sigmas(path=SPREAD):
    """Sigma at -40 and 125 C printed by the post-trim spread record."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error}") from None
    found = {}
    for end in ENDS:
        match = re.search(rf"error_{end}_c=\S+?\(sigma ([0-9.]+)\)", text)
        if not match:
            raise SplitError(f"{path}: no sigma of error_{end}_c")
        found[end] = float(match.group(1))
    return found


def op_errors(ops):
    """Errors of every group and seed against the typical part of the same corner."""
    typical = trim_and_read(ops["runs"]["typical"]["0"]["sample"], DESIGN)
    table = {}
    for group, runs in ops["runs"].items():
        if group == "typical":
            continue
        rows = []
        for seed, run in sorted(runs.items(), key=lambda item: int(item[0])):
            read = trim_and_read(run["sample"], DESIGN)
            row = {"seed": int(seed), "code": read["code"], "outside": read["outside"],
                   "untrimmed_c": read["untrimmed_c"] - typical["untrimmed_c"]}
            for end in ENDS:
                # against the typical part's exact code, so the applied error keeps
                # the sample's whole quantisation and none of the typical part's
                row[f"applied_{end}"] = read[f"error_{end}_c"] - typical[f"exact_{end}_c"]
                row[f"exact_{end}"] = read[f"exact_{end}_c"] - typical[f"exact_{end}_c"]
                row[f"quant_{end}"] = read[f"error_{end}_c"] - read[f"exact_{end}_c"]
            rows.append(row)
        table[group] = rows
    return typical, table


def typical_ratios(ops):
    sample = ops["runs"]["typical"]["0"]["sample"]
    return {point: ratio_at(sample[point]["taps"], sample[point]["vref"], CENTRE_CODE)
            for point in TEMPS}


def charge_errors(charge, ratios):
    """Reading error that the drift of the charge ratio leaves after trim.

    The ratio is the PTAT converter's current over the VREF converter's, so Tp
    falls as it rises and the PTAT term of mu scales by its inverse.
    """
    rows = []
    for seed, run in sorted(charge["runs"].items(), key=lambda item: int(item[0])):
        row = {"seed": int(seed)}
        for end in ENDS:
            term = ratios[end] / (1 + DESIGN.delay_share)
            row[end] = -DESIGN.slope_c * term * run[f"drift_{end}_pct"] / 100
        rows.append(row)
    return rows


def comparator_errors(comparators):
    runs = comparators["runs"]
    typical = runs["0"]
    rows = []
    for seed, run in sorted(runs.items(), key=lambda item: int(item[0])):
        if seed == "0":
            continue
        row = {"seed": int(seed), "code": run["code"],
               "untrimmed_c": run["untrimmed_c"] - typical["untrimmed_c"]}
        for end in ENDS:
            row[end] = run[end]["error_c"] - typical[end]["error_c"]
        rows.append(row)
    return typical, rows


def kick_rows(typical):
    rows = []
    for point, temp in TEMPS.items():
        run = typical[point]
        dptat = run["mean_vptat"] - run["op_vptat"]
        dref = run["mean_vref"] - run["op_vref"]
        ratio = run["op_vptat"] / run["op_vref"]
        shift = DESIGN.slope_c / (1 + DESIGN.delay_share) * ratio * (
            dptat / run["op_vptat"] - dref / run["op_vref"])
        rows.append((temp, typical["code"] if point != "soak" else CENTRE_CODE,
                     1e3 * dptat, 1e3 * dref, shift, run["cpu_s"]))
    return rows


def fmt(value, digits=2):
    return f"{value:+.{digits}f}"


def band(values):
    mean = sum(values) / len(values)
    spread = sigma(values)
    return f"{mean:+.2f}", f"{spread:.2f}", f"{mean - 3 * spread:+.2f} to {mean + 3 * spread:+.2f}"


def command_report(args):
    lines = ["# Post-trim reading spread by source", "",
             "Generated by `make split` (tools/split_spread.py). Do not edit by hand.", ""]
    record = spread_sigmas()
    models = mismatch_header(read_corners(LIMITS)["tt"], "tt", "N", "$MODELS").splitlines()[1:]
    lines += ["Every run loads the kit's mismatch sections of its corner, as the sample headers "
              "of signoff do, with $MODELS the kit's ngspice model folder. At tt they are:", "", "```", *models, "```", "",
              "ss_cold loads mos_ss, res_wcs, cap_wcs and hbt_wcs, and ff_hot mos_ff, res_bcs, "
              "cap_bcs and hbt_bcs, each with the suffix _mismatch. A group keeps its draws and "
              "every other kit instance gets mm_ok=0. Seed 0 has mm_ok=0 everywhere and is the "
              "typical part of its corner. Every error below is a sample's reading error "
              "minus the typical part's, read through T = A·mu + B.", ""]

    # bandgap and trim
    cpu_total = 0.0
    tables = {}
    for corner in CORNERS:
        path = OUT / f"ops_{corner}.json"
        if not path.exists():
            lines += [f"No operating-point runs at {corner} ({path.relative_to(ROOT)} missing).", ""]
            continue
        ops = read_json(path)
        typical, table = op_errors(ops)
        tables[corner] = (ops, typical, table)
        cpu = sum(run["cpu_s"] for runs in ops["runs"].values() for run in runs.values())
        cpu_total += cpu
        count = ops["seeds"]
        lines += [f"## Bandgap and trim at {corner}", "",
                  f"Operating points of bandgap and trim (schematic), seeds 1 to {count} "
                  f"(sigma known to ±{100 * sigma_uncertainty(count):.0f}%), trimmed at 27 C "
                  f"and 3.3 V from VPTAT/VREF at code 16 and read at -40 and 125 C at "
                  f"{ops['definition']['vdd']} V. The typical part takes code {typical['code']}. "
                  f"The exact columns use the unrounded code, the applied ones the code that the "
                  f"trim procedure sets. CPU {cpu:.0f} s in {sum(len(r) for r in ops['runs'].values())} runs.", "",
                  "| Source | Untrimmed sigma, 27 C (C) | Sigma, -40 C, exact code (C) | "
                  "Sigma, 125 C, exact code (C) | Sigma, -40 C, applied code (C) | "
                  "Sigma, 125 C, applied code (C) | Codes |",
                  "|---|---|---|---|---|---|---|"]
        for group, rows in table.items():
            codes = [row["code"] for row in rows]
            lines.append(
                f"| {GROUPS[group][0]} | {sigma(r['untrimmed_c'] for r in rows):.2f} | "
                f"{sigma(r['exact_cold'] for r in rows):.3f} | {sigma(r['exact_hot'] for r in rows):.3f} | "
                f"{sigma(r['applied_cold'] for r in rows):.3f} | {sigma(r['applied_hot'] for r in rows):.3f} | "
                f"{min(codes)} to {max(codes)}{' (outside)' if any(r['outside'] for r in rows) else ''} |")
        for group, failures in ops.get("failed", {}).items():
            for seed, message in failures.items():
                lines.append(f"| {GROUPS[group][0] if group in GROUPS else group}, seed {seed} "
                             f"| failed: {message} | | | | | |")
        rows = table.get("all")
        if rows:
            lines.append(f"| Trim quantisation (applied minus exact code, all sources) | | "
                         f"{sigma(r['quant_cold'] for r in rows):.3f} | {sigma(r['quant_hot'] for r in rows):.3f} | | | |")
        lines.append("")
        if rows:
            lines += [f"Per seed with all sources, applied code (C):", "",
                      "| Seed | Code | Untrimmed | -40 C | 125 C |", "|---|---|---|---|---|"]
            lines += [f"| {r['seed']} | {r['code']} | {fmt(r['untrimmed_c'])} | "
                      f"{fmt(r['applied_cold'], 3)} | {fmt(r['applied_hot'], 3)} |" for r in rows]
            lines.append("")

    # charge copies
    charge_sigma = {}
    for corner in CORNERS:
        path = OUT / f"charge_{corner}.json"
        if not path.exists() or corner not in tables:
            continue
        charge = read_json(path)
        rows = charge_errors(charge, typical_ratios(tables[corner][0]))
        charge_sigma[corner] = {end: sigma(r[end] for r in rows) for end in ENDS}
        lines += [f"## Charge copies at {corner}", "",
                  f"`{charge['command']}`, samples 1 to {charge['seeds']}, CPU {charge['cpu_s']:.0f} s. "
                  "The drift of the charge ratio from 27 C scales the PTAT term of mu, "
                  "A·x/(1 + d) with x the typical VPTAT/VREF at each end.", "",
                  "| End | Drift sigma (% of mu) | Reading sigma (C) |", "|---|---|---|"]
        for end, temp in ENDS.items():
            drift = sigma(run[f"drift_{end}_pct"] for run in charge["runs"].values())
            lines.append(f"| {temp} C | {drift:.3f} | {charge_sigma[corner][end]:.3f} |")
        lines.append("")

    # comparators
    comparator_sigma = None
    path = OUT / "comparators_tt.json"
    if path.exists():
        comparators = read_json(path)
        typical, rows = comparator_errors(comparators)
        count = len(rows)
        comparator_sigma = {end: sigma(r[end] for r in rows) for end in ENDS}
        cpu = sum(run[point]["cpu_s"] for run in comparators["runs"].values() for point in TEMPS)
        device_count = next(iter(comparators["runs"].values()))["devices"]
        lines += ["## Comparators at tt", "",
                  f"Period runs of pantherm_analog (ramp_pair extracted, bandgap and trim schematic) "
                  f"with mismatch on the {device_count} comparator devices of the extracted ramp_pair "
                  f"alone, seeds 1 to {count} (sigma known to ±{100 * sigma_uncertainty(count):.0f}%). "
                  f"Each seed is soaked at 27 C, 3.3 V and code 16, trimmed, and read at -40 and 125 C. "
                  f"The typical part takes code {typical['code']}. CPU {cpu:.0f} s in "
                  f"{3 * len(comparators['runs'])} runs, wall {comparators['wall_s']:.0f} s.", "",
                  "| Seed | Code | Untrimmed (C) | -40 C (C) | 125 C (C) |", "|---|---|---|---|---|"]
        lines += [f"| {r['seed']} | {r['code']} | {fmt(r['untrimmed_c'], 3)} | {fmt(r['cold'], 3)} | "
                  f"{fmt(r['hot'], 3)} |" for r in rows]
        lines += [f"| Sigma | | {sigma(r['untrimmed_c'] for r in rows):.3f} | "
                  f"{comparator_sigma['cold']:.3f} | {comparator_sigma['hot']:.3f} |", ""]
        lines += ["Mean of VPTAT and VREF over the measured periods minus their values at the "
                  "operating point with run low, typical part, and the reading shift that "
                  "the two give through the line:", "",
                  "| Temperature (C) | Code | VPTAT shift (mV) | VREF shift (mV) | Reading shift (C) | CPU (s) |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {temp} | {code} | {fmt(dptat, 3)} | {fmt(dref, 3)} | {fmt(shift, 3)} | {cpu:.0f} |"
                  for temp, code, dptat, dref, shift, cpu in kick_rows(typical)]
        lines.append("")

    # sum
    if "tt" in tables:
        rows = tables["tt"][2].get("all")
        lines += ["## Sum at tt against the spread record", "",
                  "Root sum of squares of the independent sources, against the sigma of the "
                  "post-trim spread record (16 samples, sigma known to ±18%).", "",
                  "| End | Bandgap and trim, applied code (C) | Charge copies (C) | Comparators (C) | "
                  "Sum (C) | Spread record (C) |", "|---|---|---|---|---|---|"]
        for end, temp in ENDS.items():
            parts = [sigma(r[f"applied_{end}"] for r in rows) if rows else None,
                     charge_sigma.get("tt", {}).get(end),
                     comparator_sigma[end] if comparator_sigma else None]
            total = root_sum_square(part for part in parts if part is not None)
            text = [f"{part:.3f}" if part is not None else "not run" for part in parts]
            lines.append(f"| {temp} C | {' | '.join(text)} | {total:.3f} | {record[end]:.3f} |")
        lines.append("")

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))
    print(f"wrote {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
