pantherm comparator: trip points, hysteresis and delay
* ==============================================================================
* comparator.sp    ramp comparator alone, hysteresis and delay
* ==============================================================================

.include $ROOT/blocks/comparator.spice
.include $ROOT/blocks/phase_driver.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 1

* ------------------------------------------------------------------------------
* Bias, one PTAT copy as in the bandgap mirror
* ------------------------------------------------------------------------------
* The sink is PTAT, 2.5 uA at 27 C, and the diode pair and resistor repeat the
* bandgap's output leg, so every copy in the comparator sees its own VSD.
XMB    pb   vbp  vdda vdda sg13_hv_pmos w=4u l=8u
XMBC   vbp  vbpc pb   vdda sg13_hv_pmos w=4u l=4u
XRB    vbp  vbpc 0    rppd w=1u l=384u
BIB    vbpc 0    I = 2.5u*(temper + 273.15)/300.15
CBP    vbp  0    30f
CBPC   vbpc 0    30f

* ------------------------------------------------------------------------------
* Inputs, low and high ends of the VIN range
* ------------------------------------------------------------------------------
* INP is the common mode plus the differential drive. The drive is a slow
* triangle between -80 and +80 mV at 10 mV/us for the trip points, then one
* rise and one fall at the ramp slope (1.67 V/us, 2.5 uA into the ramp
* capacitor) for the delay. The slow slope adds 2 x 10 mV/us times the delay
* to the hysteresis, about 0.2 mV.
VLOW   cm_low  0 0.55
VHIGH  cm_high 0 1.05
VDIFF  diff 0 PWL(0 -80m 1u -80m 17u 80m 33u -80m 34u -80m 34.24u 320m
+                 35u 320m 35.24u -80m 36u -80m)
BINL   inp_low  0 V = v(cm_low) + v(diff)
BINH   inp_high 0 V = v(cm_high) + v(diff)

* ------------------------------------------------------------------------------
* Comparators with the phase driver as their load
* ------------------------------------------------------------------------------
XCMPL  vdda 0 vbp vbpc inp_low  cm_low  out_low  vdda comparator
XCMPH  vdda 0 vbp vbpc inp_high cm_high out_high vdda comparator
CWL    out_low  0 2f
CWH    out_high 0 2f
XDRVL  vdda 0 out_low  vdda phase_low  sa_low  sb_low  ra_low  rb_low
+      s0_low  s0b_low  s1_low  s1b_low  phase_driver
XDRVH  vdda 0 out_high vdda phase_high sa_high sb_high ra_high rb_high
+      s0_high s0b_high s1_high s1b_high phase_driver

.control
save v(diff) v(out_low) v(out_high) v(vdda)
tran 50n 36u
let mid = v(vdda)[0]/2

* ------------------------------------------------------------------------------
* Trip points on the slow triangle
* ------------------------------------------------------------------------------
meas tran up_at_low    when v(out_low)=$&mid  rise=1 from=1u  to=17u
meas tran down_at_low  when v(out_low)=$&mid  fall=1 from=17u to=33u
meas tran up_at_high   when v(out_high)=$&mid rise=1 from=1u  to=17u
meas tran down_at_high when v(out_high)=$&mid fall=1 from=17u to=33u
meas tran up_low    find v(diff) at=$&up_at_low
meas tran down_low  find v(diff) at=$&down_at_low
meas tran up_high   find v(diff) at=$&up_at_high
meas tran down_high find v(diff) at=$&down_at_high

* ------------------------------------------------------------------------------
* Delay from each trip point at the ramp slope
* ------------------------------------------------------------------------------
meas tran cross_up_low    when v(diff)=$&up_low    rise=1 from=34u to=34.5u
meas tran cross_down_low  when v(diff)=$&down_low  fall=1 from=35u to=35.5u
meas tran cross_up_high   when v(diff)=$&up_high   rise=1 from=34u to=34.5u
meas tran cross_down_high when v(diff)=$&down_high fall=1 from=35u to=35.5u
meas tran flip_up_low     when v(out_low)=$&mid    rise=1 from=34u to=35u
meas tran flip_down_low   when v(out_low)=$&mid    fall=1 from=35u to=36u
meas tran flip_up_high    when v(out_high)=$&mid   rise=1 from=34u to=35u
meas tran flip_down_high  when v(out_high)=$&mid   fall=1 from=35u to=36u

* ------------------------------------------------------------------------------
* Figures, the worse of the two input levels
* ------------------------------------------------------------------------------
* Maxima and minima are written as sums, so one missing measure leaves the
* figure undefined instead of falling back on the others.
let hyst_low   = (up_low - down_low)*1e3
let hyst_high  = (up_high - down_high)*1e3
let hysteresis = (hyst_low + hyst_high + abs(hyst_low - hyst_high))/2

let delay_up_low    = 1e9*(flip_up_low - cross_up_low)
let delay_down_low  = 1e9*(flip_down_low - cross_down_low)
let delay_up_high   = 1e9*(flip_up_high - cross_up_high)
let delay_down_high = 1e9*(flip_down_high - cross_down_high)
let slow_low  = (delay_up_low + delay_down_low + abs(delay_up_low - delay_down_low))/2
let slow_high = (delay_up_high + delay_down_high + abs(delay_up_high - delay_down_high))/2
let fast_low  = (delay_up_low + delay_down_low - abs(delay_up_low - delay_down_low))/2
let fast_high = (delay_up_high + delay_down_high - abs(delay_up_high - delay_down_high))/2
let delay     = (slow_low + slow_high + abs(slow_low - slow_high))/2
let delay_min = (fast_low + fast_high - abs(fast_low - fast_high))/2

let up_low_mv    = up_low*1e3
let down_low_mv  = down_low*1e3
let up_high_mv   = up_high*1e3
let down_high_mv = down_high*1e3
echo "up_low_mv = $&up_low_mv"
echo "down_low_mv = $&down_low_mv"
echo "up_high_mv = $&up_high_mv"
echo "down_high_mv = $&down_high_mv"
echo "hysteresis_mv = $&hysteresis"
echo "delay_ns = $&delay"
echo "delay_min_ns = $&delay_min"
.endc

.end
