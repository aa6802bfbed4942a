* ==============================================================================
* pantherm_analog.spice    bandgap, trim and converters joined
* ==============================================================================
* The leaf blocks come from the cell files, so this file holds no .include.

.subckt pantherm_analog VDDA VDDD VSS RUN PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC_PTAT OSC_REF

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XBG   VDDA VDDD VSS PD VBP VBPC E3 bandgap
XTRIM VDDA VDDD VSS VBP VBPC E3 VREF VPTAT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim
XRAMP VDDA VDDD VSS VBP VBPC VPTAT VREF RUN OSC_PTAT OSC_REF ramp_pair

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* VBP and VBPC run to every PTAT copy in all three blocks, so they are the
* longest routes.
CW1   VBP   VSS 30f
CW2   VBPC  VSS 30f
CW3   E3    VSS 10f
CW4   VREF  VSS 15f
CW5   VPTAT VSS 15f

.ends pantherm_analog
