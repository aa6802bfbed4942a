#!/usr/bin/env python3
# ==============================================================================
# loop.py    core loop gain of the bandgap by double injection
# ==============================================================================
"""Command bench of signoff: the bandgap's self-biased loop, opened at one wire.

The wire from the drain of XMPC1 to VBNC carries all of branch 1's current into
the NMOS side, so every loop between the PMOS mirror and the NMOS pair crosses
it. The local diode loops (MP2 on VBP, MN1 on VBN) stay closed. A plain deck
cannot open a wire inside a cell that signoff substitutes, so this bench
rewrites the cell netlist that signoff gives it.

KLU breaks .noise, but .ac with the [spice] options of the project agreed with
the Sparse solver within 1e-5 of |T| and 0.001 degree on this loop at tt.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pantherm.loop import LoopError, margins, open_wire, read_injections  # noqa: E402
from pantherm.sim import ANALOG, SimulationError, run_ngspice             # noqa: E402

BREAK_INSTANCE = "XMPC1"
BREAK_NODE     = "VBNC"


def macro_open(analog_text):
    """pantherm_analog with the bandgap's two loop ports brought out."""
    head = ".subckt pantherm_analog "
    instance = " bandgap\n"
    lines = analog_text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(head)]
    bandgaps = [index for index, line in enumerate(lines)
                if line.upper().startswith("XBG ") and line.lower().endswith(instance)]
    if len(heads) != 1 or len(bandgaps) != 1:
        raise LoopError("pantherm_analog: subcircuit line or bandgap instance not found once")
    lines[heads[0]] = lines[heads[0]].rstrip("\n").replace(
        "pantherm_analog", "pantherm_analog_open", 1) + " LOOPX LOOPY\n"
    lines[bandgaps[0]] = lines[bandgaps[0]][:-len(instance)] + " LOOPX LOOPY bandgap_open\n"
    text = "".join(lines)
    return text.replace(".ends pantherm_analog", ".ends pantherm_analog_open")


def deck(header, netlist, opened, data_file):
    return f"""pantherm loop: bandgap core loop gain, code 16, run low
.include {header}
.include {netlist}
.include {opened}

* supplies and pins
vdda vdda_source 0 {{vdd}}
rdda vdda_source vdda 1
vdddd vddd_source 0 {{vddd}}
rdddd vddd_source vddd 1
vtrim4 trim4 0 {{vddd}}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrun run 0 0
xanalog vdda vddd 0 run 0 trim4 trim3 trim2 trim1 trim0 osc_ptat osc_ref loopx loopy pantherm_analog_open
cptat osc_ptat 0 10f
cref osc_ref 0 10f

* injection: series source from the VBNC side to XMPC1's drain, shunt into VBNC
vinject loopx loopy dc 0 ac 1
iinject 0 loopx dc 0 ac 0

.nodeset v(xanalog.vbp)={{vdd-1.3}} v(xanalog.vbpc)={{vdd-1.55}}
.control
op
let vref_op = v(xanalog.vref)
let ibranch = abs(i(vinject)) * 1e6
echo "vref_op = $&vref_op"
echo "branch_ua = $&ibranch"
ac dec 20 1 1g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 1g
let v_forward = ac1.v(loopx)
let v_return  = ac1.v(loopy)
let i_series  = i(vinject)
wrdata {data_file} v_forward v_return i_series
quit
.endc
.end
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        bandgap = open_wire(netlist.read_text(), "bandgap", BREAK_INSTANCE, BREAK_NODE, "LOOPY")
        opened = folder / "opened.spice"
        folder.mkdir(parents=True, exist_ok=True)
        opened.write_text(bandgap + macro_open(ANALOG.read_text()))

        data_file = folder / "loop.dat"
        if data_file.exists():
            data_file.unlink()
        run_ngspice(deck(header, netlist, opened, data_file), folder, "loop")
        figures = margins(*read_injections(data_file))
    except (LoopError, SimulationError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name in ("positive_gain", "peak_gain", "phase_margin_deg", "crossover_hz"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
