* ==============================================================================
* pd_standin.spice    behavioural macro, known power-down current
* ==============================================================================
* A test stand-in for pantherm_analog, never part of the product. RLEAK draws
* a steady current. Each node that power-down must hold is pulled to its rail
* through pull, with 1 pF on it, and draws crossbar current between VDDA and
* VSS in proportion to its distance from that rail. The O2 nodes of the
* converters carry the flat names of the extracted ramp_pair.

.subckt pantherm_analog VDDA VDDD VSS RUN PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC_PTAT OSC_REF
+ leak=1meg pull=1meg float_pull=1meg crossbar=1u

RLEAK  VDDA VSS {leak}

XRAMP  VDDA VSS ramp_standin pull={pull} float_pull={float_pull} crossbar={crossbar}
XBG    VDDA VSS bandgap_standin pull={pull} crossbar={crossbar}

* bias nodes of the macro
RVBP   VDDA VBP  {pull}
CVBP   VBP  VSS  1p
BVBP   VDDA VSS  I = {crossbar} * (v(VDDA) - v(VBP))
RVBPC  VDDA VBPC {pull}
CVBPC  VBPC VSS  1p
BVBPC  VDDA VSS  I = {crossbar} * (v(VDDA) - v(VBPC))

ROSCP  OSC_PTAT VSS 1meg
ROSCR  OSC_REF  VSS 1meg

.ends pantherm_analog

.subckt ramp_standin VDDA VSS pull=1meg float_pull=1meg crossbar=1u
RO2P   VDDA xconvp_xcmp_o2 {pull}
CO2P   xconvp_xcmp_o2 VSS 1p
BO2P   VDDA VSS I = {crossbar} * (v(VDDA) - v(xconvp_xcmp_o2))
RO2R   VDDA xconvr_xcmp_o2 {float_pull}
CO2R   xconvr_xcmp_o2 VSS 1p
BO2R   VDDA VSS I = {crossbar} * (v(VDDA) - v(xconvr_xcmp_o2))
.ends ramp_standin

.subckt bandgap_standin VDDA VSS pull=1meg crossbar=1u
RSU    VDDA su {pull}
CSU    su   VSS 1p
BSU    VDDA VSS I = {crossbar} * (v(VDDA) - v(su))
RVBN   vbn  VSS {pull}
CVBN   vbn  VSS 1p
BVBN   VDDA VSS I = {crossbar} * v(vbn)
.ends bandgap_standin
