* ==============================================================================
* wake_standin.spice    behavioural macro, known wake-up
* ==============================================================================
* A test stand-in for pantherm_analog, never part of the product. While pd is
* below half of VDDD, VREF moves from vref_sleep to vref_final through an RC of
* tau. A pulse of bump_height from bump_start to bump_end then lifts it again.
* XMSI is a kit PMOS whose gate sits at kick_gate, so it leaks when the gate
* is at VDDA and carries about 3 uA when it is at 0.

.subckt pantherm_analog VDDA VDDD VSS RUN PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC_PTAT OSC_REF
+ vref_sleep=0 vref_final=1.05 tau=1u bump_height=0 bump_start=30u bump_end=31u kick_gate=3.3

* VREF
BGOAL  goal VSS V = {vref_sleep} + ({vref_final} - {vref_sleep}) * u(0.5 * v(VDDD, VSS) - v(PD, VSS))
VBUMP  bump goal PULSE(0 {bump_height} {bump_start} 1n 1n {bump_end - bump_start} 1)
RVREF  bump VREF 1k
CVREF  VREF VSS  {tau / 1k}

* start-up injector
XBG    VDDA VSS bandgap_standin kick_gate={kick_gate}

* logic outputs
ROSCP  OSC_PTAT VSS 1meg
ROSCR  OSC_REF  VSS 1meg

.ends pantherm_analog

.subckt bandgap_standin VDDA VSS kick_gate=3.3
VGATE  gate VSS {kick_gate}
XMSI   drain gate VDDA VDDA sg13_hv_pmos w=1u l=1u
RDRAIN drain VSS 1meg
.ends bandgap_standin
