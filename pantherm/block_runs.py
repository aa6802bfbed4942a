# ==============================================================================
# block_runs.py    block runs that feed the real-number model
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pantherm.model import fit_half_law
from pantherm.periods import WaveformError, period_ratio, read_wrdata
from pantherm.sim import (DISCARD, PERIOD_RELTOL, PERIODS, SimulationError, bias_guesses,
                          log_figures, run_ngspice, stop_block, stop_time, trim_sources)

# Thevenin resistance of each string as its converter sees it
VPTAT_RESISTANCE = "73k"
VREF_RESISTANCE  = "39k"


# ------------------------------------------------------------------------------
# Shared deck parts
# ------------------------------------------------------------------------------

def _trim_pins(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 32:
        raise ValueError(f"trim code {code!r} is not one of 0 to 31")
    return trim_sources(code)


def _bias(header, netlist, temp, vdd, vddd, code):
    """Supplies, bandgap and trim with the wire loads of the top level."""
    e3_guess, vptat_guess = bias_guesses(temp)
    return f""".include {header}
.temp {temp}
.param vdd={vdd}
.param vddd={vddd}
.include {netlist}

* bias guesses, as in the period run
.nodeset v(vbp)={{vdd-1.3}} v(vbpc)={{vdd-1.55}} v(e3)={e3_guess:.3f}
.nodeset v(string_vref)=1.04 v(string_vptat)={vptat_guess:.3f}

* supplies and trim pins
vdda vdda_source 0 {{vdd}}
rdda vdda_source vdda 1
vdddd vddd_source 0 {{vddd}}
rdddd vddd_source vddd 1
{_trim_pins(code)}

* bandgap and trim, wire loads of pantherm_analog
xbandgap vdda vddd 0 0 vbp vbpc e3 bandgap
xtrim vdda vddd 0 vbp vbpc e3 string_vref string_vptat trim4 trim3 trim2 trim1 trim0 trim
cwire1 vbp 0 30f
cwire2 vbpc 0 30f
cwire3 e3 0 10f
cwire4 string_vref 0 15f
cwire5 string_vptat 0 15f
"""


# ------------------------------------------------------------------------------
# Bandgap and trim operating point
# ------------------------------------------------------------------------------

def string_deck(header, netlist, temp, vdd, vddd, code):
    """Operating point of bandgap and trim, loaded by a stopped ramp_pair."""
    return f"""pantherm strings, code {code}
{_bias(header, netlist, temp, vdd, vddd, code)}
* next stage, stopped with both ramps at ground
vrun run 0 0
xramp vdda vddd 0 vbp vbpc string_vptat string_vref run osc_ptat osc_ref ramp_pair
cptat osc_ptat 0 5f
cref osc_ref 0 5f

.control
save string_vptat string_vref
op
let string_vptat_v = v(string_vptat)
let string_vref_v = v(string_vref)
echo "vptat = $&string_vptat_v"
echo "vref = $&string_vref_v"
quit
.endc
.end
"""


def measure_strings(header, netlist, folder, name, temp, vdd, vddd, code):
    """VPTAT at the code and VREF, open-circuit string voltages."""
    log = run_ngspice(string_deck(header, netlist, temp, vdd, vddd, code), folder, name)
    text = log.read_text(errors="replace")
    # ngspice falls back to a transient operating point without an error line
    if "transient op" in text.lower():
        raise SimulationError(f"{name}: the operating point did not converge (see {log})")
    return log_figures(text, ("vptat", "vref"))


# ------------------------------------------------------------------------------
# ramp_pair half periods
# ------------------------------------------------------------------------------

def ramp_deck(header, netlist, temp, vdd, vddd, code, input_ptat, input_ref, data_file,
              periods=PERIODS):
    """ramp_pair biased by the bandgap, its inputs from sources through the strings' resistance."""
    for label, value in (("PTAT", input_ptat), ("REF", input_ref)):
        if not 0.3 < value < 1.5:
            raise ValueError(f"{label} converter input {value!r} V is outside 0.3 to 1.5 V")
    return f"""pantherm ramp_pair half periods, inputs {input_ptat:.6f} V and {input_ref:.6f} V
{_bias(header, netlist, temp, vdd, vddd, code)}
.option reltol={PERIOD_RELTOL:g}

* converter inputs
vinput_ptat input_ptat_source 0 {input_ptat:.7f}
rinput_ptat input_ptat_source vptat {VPTAT_RESISTANCE}
vinput_ref input_ref_source 0 {input_ref:.7f}
rinput_ref input_ref_source vref {VREF_RESISTANCE}
cwire6 vptat 0 15f
cwire7 vref 0 15f

* run and converters
vrun run_drive 0 pwl(0 0 1n 0 2n {{vddd}})
rrun run_drive run 1k
crun run 0 5f
xramp vdda vddd 0 vbp vbpc vptat vref run osc_ptat osc_ref ramp_pair
cptat osc_ptat 0 5f
cref osc_ref 0 5f

{stop_block(periods)}
.control
set wr_singlescale
set wr_vecnames
save osc_ptat osc_ref measured
stop when v(measured) > 0.5
tran 10n {stop_time(temp, periods):.3e}
wrdata {data_file} v(osc_ptat) v(osc_ref)
quit
.endc
.end
"""


def measure_half_periods(header, netlist, folder, name, temp, vdd, vddd, code,
                         input_ptat, input_ref, periods=PERIODS, nice=0):
    """Half period of each converter at the given inputs, in seconds."""
    data_file = Path(folder) / f"{name}.dat"
    if data_file.exists():
        data_file.unlink()
    deck = ramp_deck(header, netlist, temp, vdd, vddd, code, input_ptat, input_ref,
                     data_file, periods)
    run_ngspice(deck, folder, name, nice)
    try:
        data = read_wrdata(data_file)
        period_ptat, period_ref, _ = period_ratio(
            data, "v(osc_ptat)", "v(osc_ref)", vddd / 2, DISCARD, periods)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None
    return period_ptat / 2, period_ref / 2


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def block_figures(header, netlist, folder, temp, vdd, vddd, code, prefix="", nice=None):
    """VPTAT, VREF and each converter's half-period law at one condition.

    With nice set, the two ramp_pair runs go side by side at that niceness.
    """
    strings = measure_strings(header, netlist, folder, f"{prefix}strings",
                              temp, vdd, vddd, code)
    vptat, vref = strings["vptat"], strings["vref"]

    # PTAT converter low and REF converter high, then the other way round
    runs = ((f"{prefix}ramp_direct", vptat, vref), (f"{prefix}ramp_swapped", vref, vptat))

    def half_periods(run):
        name, input_ptat, input_ref = run
        return measure_half_periods(header, netlist, folder, name, temp, vdd, vddd, code,
                                    input_ptat, input_ref, nice=nice or 0)

    if nice is None:
        direct, swapped = (half_periods(run) for run in runs)
    else:
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            direct, swapped = pool.map(half_periods, runs)

    a_ptat, b_ptat = fit_half_law((vptat, direct[0]), (vref, swapped[0]))
    a_ref, b_ref = fit_half_law((vref, direct[1]), (vptat, swapped[1]))
    return {"vptat": vptat, "vref": vref,
            "a_ptat": a_ptat, "b_ptat": b_ptat, "a_ref": a_ref, "b_ref": b_ref}
