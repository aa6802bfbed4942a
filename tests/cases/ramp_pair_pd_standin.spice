* ==============================================================================
* ramp_pair_pd_standin.spice    behavioural ramp_pair, known power-down current
* ==============================================================================
* A test stand-in for ramp_pair, never part of the product. RLEAK draws a
* steady current. O2 of each converter's comparator is pulled to VDDA through
* pull (float_pull on the second one), with 1 pF on it, and draws crossbar
* current in proportion to its distance from VDDA.

.subckt ramp_pair VDDA VDDD VSS VBP VBPC VPTAT VREF RUN OSC_PTAT OSC_REF
+ leak=1meg pull=1meg float_pull=1meg crossbar=1u
RLEAK  VDDA VSS {leak}
XCONVP VDDA VSS converter_standin pull={pull} crossbar={crossbar}
XCONVR VDDA VSS converter_standin pull={float_pull} crossbar={crossbar}
ROSCP  OSC_PTAT VSS 1meg
ROSCR  OSC_REF  VSS 1meg
.ends ramp_pair

.subckt converter_standin VDDA VSS pull=1meg crossbar=1u
XCMP   VDDA VSS comparator_standin pull={pull} crossbar={crossbar}
.ends converter_standin

.subckt comparator_standin VDDA VSS pull=1meg crossbar=1u
RO2    VDDA O2  {pull}
CO2    O2   VSS 1p
BO2    VDDA VSS I = {crossbar} * (v(VDDA) - v(O2))
.ends comparator_standin
