# ==============================================================================
# lef.tcl    LEF abstract of one drawn block, by Magic
# ==============================================================================
# Run with:  LEF_CELL=NAME LEF_GDS=IN.gds LEF_OUT=OUT.lef magic -dnull -noconsole
#            -rcfile <kit magicrc> tools/lef.tcl

set cell $::env(LEF_CELL)
set gds  $::env(LEF_GDS)
set out  $::env(LEF_OUT)

# Read the kit's PCells as drawn, so that their layers stay as in the GDS.
gds readonly true
if {[catch {gds read $gds} message]} {
    puts stderr "lef: cannot read $gds: $message"
    exit 1
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "lef: no cell $cell in $gds"
    exit 1
}
load $cell
select top cell

# Ports are the labels on the pin layers. Text alone, such as the probe names
# of inner nets, stays a label and no pin.
if {[port last] < 0} {
    puts stderr "lef: $cell has no ports"
    exit 1
}

# -hide covers everything but the pins with one obstruction a layer.
lef write $out -hide
quit -noprompt
