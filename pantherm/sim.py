# ==============================================================================
# sim.py    period runs of pantherm_analog in ngspice
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

from pantherm.periods import WaveformError, period_ratio, read_wrdata

ROOT    = Path(__file__).resolve().parent.parent
ANALOG  = ROOT / "blocks" / "pantherm_analog.spice"
DISCARD = 2e-6
PERIODS = 4
# A relative tolerance of 3e-4 in place of the sign-off's 1e-4 moved mu by at
# most 1.5e-5 at tt and 27 C, ss and -40 C and ff and 125 C. It cut a period
# run's CPU time by 22 to 27% beside other runs, but by only 7% run alone.
PERIOD_RELTOL = 3e-4
# slowest reference period, referred to 27 C, with margin: the extracted part
# at ss and 3.0 V gave 1.28 us at 125 C, which is 1.70 us at 27 C
SLOW_PERIOD = 2.0e-6

# ngspice reports these in the log and may still exit with status 0
FATAL_WORDS = ("error", "timestep too small", "aborted", "simulation interrupted",
               "doanalyses:", "singular matrix")

# The period deck ends its transient once both clocks have made the measured
# periods. ngspice reports that stop as an interrupted run, with a doAnalyses
# line that gives the state of the step in progress, so both lines are
# accepted only just after the stop's own message.
PLANNED_STOP = "condition met: stop  when v(measured) > 0.5"

# typical corner without mismatch, for the constants and make convert
TYPICAL_FOLDER = ROOT / "build" / "fit"
TYPICAL_VDD    = 3.3
TYPICAL_VDDD   = 1.2
SCHEMATICS     = ("bandgap", "trim")
# written by `signoff extract signoff/ramp_pair.toml ramp_pair` (make extract)
EXTRACTED      = ROOT / "build" / "extracted" / "ramp_pair.spice"

TYPICAL = """* typical corner, no mismatch
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.option num_threads=1 method=gear reltol=1e-4 trtol=1 rshunt=1e12 klu
"""


def typical_inputs():
    """Header and cells of the typical part: bandgap and trim schematic, ramp_pair extracted."""
    if not EXTRACTED.exists():
        raise SimulationError(f"no extracted ramp_pair at {EXTRACTED}; run make extract")
    TYPICAL_FOLDER.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = TYPICAL_FOLDER / "header.spice"
    header.write_text(TYPICAL.format(models=models))
    netlist = TYPICAL_FOLDER / "cells.spice"
    cells = [ROOT / "blocks" / f"{block}.spice" for block in SCHEMATICS] + [EXTRACTED]
    netlist.write_text("".join(f".include {cell}\n" for cell in cells))
    return header, netlist


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Period deck
# ------------------------------------------------------------------------------

def stop_time(temp, periods=PERIODS):
    """Latest end: discard plus one period more than measured; the charge current is PTAT."""
    return DISCARD + (periods + 1) * SLOW_PERIOD * 300.15 / (temp + 273.15)


def bias_guesses(temp):
    """Starting values of E3 and VPTAT for the DC solution at temp."""
    return 0.65 - 0.0018 * (temp - 27), 0.73 * (temp + 273.15) / 300.15


def trim_sources(code):
    """Trim pins driven to the code through 1k, with 5 fF each."""
    return "\n".join(
        f"vtrim{bit} trim{bit}_drive 0 {{{'vddd' if code >> bit & 1 else '0'}}}\n"
        f"rtrim{bit} trim{bit}_drive trim{bit} 1k\n"
        f"ctrim{bit} trim{bit} 0 5f"
        for bit in range(4, -1, -1))


def period_deck(header, netlist, temp, vdd, vddd, code, data_file, periods=PERIODS):
    """Deck of the plan's period bench: op with run low, run raised at once."""
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is not one of 0 to 31")
    e3_guess, vptat_guess = bias_guesses(temp)

    return f"""pantherm period run, code {code}
.include {header}
.temp {temp}
.param vdd={vdd}
.param vddd={vddd}
.include {netlist}
.include {ANALOG}
.option reltol={PERIOD_RELTOL:g}

* bias guesses
* Without them, and without the 1 ohm source resistance, the DC solution
* fails at ss and 3.0 V. Both only guide it; the converged values differ.
.nodeset v(xanalog.vbp)={{vdd-1.3}} v(xanalog.vbpc)={{vdd-1.55}} v(xanalog.e3)={e3_guess:.3f}
.nodeset v(xanalog.vref)=1.04 v(xanalog.vptat)={vptat_guess:.3f}

* supplies and pins
vdda vdda_source 0 {{vdd}}
rdda vdda_source vdda 1
vdddd vddd_source 0 {{vddd}}
rdddd vddd_source vddd 1
{trim_sources(code)}
vrun run_drive 0 pwl(0 0 1n 0 2n {{vddd}})
rrun run_drive run 1k
crun run 0 5f
xanalog vdda vddd 0 run 0 trim4 trim3 trim2 trim1 trim0 osc_ptat osc_ref pantherm_analog

* stdcell-sized loads on the oscillator outputs
cptat osc_ptat 0 5f
cref osc_ref 0 5f

{stop_block(periods)}
.control
set wr_singlescale
set wr_vecnames
* The transient's own operating point is used, because a separate op ahead
* of it left the transient's DC solution failing at some temperatures.
save osc_ptat osc_ref measured xanalog.vptat xanalog.vref
stop when v(measured) > 0.5
tran 10n {stop_time(temp, periods):.3e}
let op_vptat = v(xanalog.vptat)[0]
let op_vref = v(xanalog.vref)[0]
echo "op_vptat = $&op_vptat"
echo "op_vref = $&op_vref"
wrdata {data_file} v(osc_ptat) v(osc_ref)
quit
.endc
.end
"""


def stop_block(periods=PERIODS):
    """Bench lines that raise node measured once both clocks have made the periods."""
    return f"""* end of the measured periods
* Each clock's rising edges after the discard are counted to {periods + 1}, and the
* transient stops once both counts are reached.
vwindow window 0 pwl(0 0 {DISCARD:.3e} 0 {DISCARD + 1e-9:.3e} {{vddd}})
.model edge_bridge adc_bridge in_low={{vddd/2}} in_high={{vddd/2}}
.model stop_bridge dac_bridge out_low=0 out_high=1 out_undef=0
.model count_flop d_dff
.model count_and d_and
.model count_inv d_inverter
aedges [osc_ptat osc_ref window] [d_ptat d_ref d_window] edge_bridge
ahold d_window d_hold count_inv
{_edge_counter("ptat", periods + 1)}
{_edge_counter("ref", periods + 1)}
aboth [d_ptat_full d_ref_full] d_measured count_and
ameasured [d_measured] [measured] stop_bridge
"""


def _edge_counter(clock, edges):
    """Ripple counter of the clock's rising edges, held at zero before the window.

    The first count at which every bit set in edges is high is edges itself. The
    count goes on, so a flop keeps the mark once it is reached.
    """
    if edges < 2:
        raise ValueError(f"cannot count to {edges} edges")
    lines = []
    previous = f"d_{clock}"
    for bit in range(edges.bit_length()):
        lines.append(f"a{clock}{bit} d_{clock}_n{bit} {previous} null d_hold "
                     f"d_{clock}_b{bit} d_{clock}_n{bit} count_flop")
        previous = f"d_{clock}_n{bit}"
    ones = [f"d_{clock}_b{bit}" for bit in range(edges.bit_length()) if edges >> bit & 1]
    if len(ones) == 1:
        ones *= 2
    lines.append(f"a{clock}m [{' '.join(ones)}] d_{clock}_mark count_and")
    lines.append(f"a{clock}k d_window d_{clock}_mark null d_hold d_{clock}_full d_{clock}_open count_flop")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def check_log(text, log=""):
    """Raise on any failure line of an ngspice log, except a planned stop."""
    lines = [line.strip() for line in text.lower().splitlines() if line.strip()]
    stopped = None
    for index, line in enumerate(lines):
        if PLANNED_STOP in line:
            stopped = index
            continue
        if stopped is not None and index == stopped + 1 and line.startswith("doanalyses:"):
            continue
        if stopped is not None and index <= stopped + 2 and line == "tran simulation interrupted":
            continue
        if any(word in line for word in FATAL_WORDS) and "warning" not in line:
            raise SimulationError(f"ngspice: {line} (see {log})")


def run_ngspice(deck_text, folder, name, nice=0):
    """Run one deck in folder; nice lowers the priority of that ngspice process alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    # Runs side by side share the folder, so the file is replaced whole and
    # never read half-written.
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(spiceinit, folder / f".spiceinit.{name}")
    os.replace(folder / f".spiceinit.{name}", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    command = ["ngspice", "-b", "-o", str(log), str(deck)]
    if nice:
        command = ["nice", "-n", str(nice)] + command
    result = subprocess.run(command, cwd=folder, env=environment,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(text, log)
    return log


def log_figures(text, names):
    """Values of lines 'name = number' in an ngspice log; each must be there once."""
    found = {}
    for line in text.splitlines():
        key, sign, value = line.partition("=")
        key = key.strip()
        if sign and key in names:
            if key in found:
                raise SimulationError(f"{key} printed twice")
            try:
                found[key] = float(value)
            except ValueError:
                raise SimulationError(f"{key}: not a number: {value.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found


def measure_mu(header, netlist, folder, name, temp, vdd, vddd, code, periods=PERIODS):
    """Periods, their ratio and the run-low VPTAT and VREF at one condition."""
    data_file = Path(folder) / f"{name}.dat"
    if data_file.exists():
        data_file.unlink()
    deck = period_deck(header, netlist, temp, vdd, vddd, code, data_file, periods)
    log = run_ngspice(deck, folder, name)
    try:
        data = read_wrdata(data_file)
        period_ptat, period_ref, mu = period_ratio(
            data, "v(osc_ptat)", "v(osc_ref)", vddd / 2, DISCARD, periods)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None
    dc = log_figures(log.read_text(errors="replace"), ("op_vptat", "op_vref"))
    return {"period_ptat": period_ptat, "period_ref": period_ref, "mu": mu,
            "vptat": dc["op_vptat"], "vref": dc["op_vref"]}
