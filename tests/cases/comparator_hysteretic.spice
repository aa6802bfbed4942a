* ==============================================================================
* comparator_hysteretic.spice    behavioural comparator, known hysteresis
* ==============================================================================
* A test stand-in for the comparator block, never part of the product. Below
* 0.8 V of INN the trip points lie hyst_low either side of zero differential
* input and the output follows through an RC of tau_low; above it hyst_high
* and tau_high apply. Each edge of the hysteresis element is a 0.33 mV band of
* input, centred exactly on its trip point.

.subckt comparator VDDA VSS VBP VBPC INP INN OUT EN
+ hyst_low=2m hyst_high=1m tau_low=2n tau_high=3n

.model band_low  hyst in_low=-0.165m in_high=0.165m hyst={hyst_low}
+                     out_lower_limit=0 out_upper_limit=1 input_domain=0.01 fraction=true
.model band_high hyst in_low=-0.165m in_high=0.165m hyst={hyst_high}
+                     out_lower_limit=0 out_upper_limit=1 input_domain=0.01 fraction=true

* difference and trip
BDIFF  diff  0 V = v(INP) - v(INN)
ALOW   diff  state_low  band_low
AHIGH  diff  state_high band_high

* delays
RLOW   state_low  late_low  1k
CLOW   late_low   0         {tau_low/1k}
RHIGH  state_high late_high 1k
CHIGH  late_high  0         {tau_high/1k}

* output at VDDA level
BOUT   OUT VSS V = (v(INN) < 0.8 ? v(late_low) : v(late_high))*v(VDDA, VSS)

.ends comparator
