pantherm wake_time: VREF settling of the whole macro after power-down ends
* ==============================================================================
* wake_time.sp    wake-up of pantherm_analog from power-down
* ==============================================================================
* The supplies are up and the operating point is taken in power-down. pd then
* falls with a 1 ns edge at 1 us, run stays low, and VREF is timed to within
* 1% of its value at the end.

.include $ROOT/blocks/pantherm_analog.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 10
VDDD   vddd_src 0 {vddd}
RDDD   vddd_src vddd 10

* ------------------------------------------------------------------------------
* Logic inputs: power-down until 1 us, run low, trim code 16
* ------------------------------------------------------------------------------
VPD    pd_src   0 PWL(0 {vddd} 1u {vddd} 1.001u 0)
RPD    pd_src   pd  1k
CPD    pd       0   5f
VRUN   run_src  0 0
RRUN   run_src  run 1k
CRUN   run      0   5f

VT4    t4_src   0 {vddd}
VT3    t3_src   0 0
VT2    t2_src   0 0
VT1    t1_src   0 0
VT0    t0_src   0 0
RT4    t4_src   t4 1k
RT3    t3_src   t3 1k
RT2    t2_src   t2 1k
RT1    t1_src   t1 1k
RT0    t0_src   t0 1k

* ------------------------------------------------------------------------------
* Macro and logic-input loads
* ------------------------------------------------------------------------------
XANA   vdda vddd 0 run pd t4 t3 t2 t1 t0 osc_ptat osc_ref pantherm_analog
CPTAT  osc_ptat 0 10f
CREF   osc_ref  0 10f

.control
save v(xana.vref) v(pd) v(vddd_src) @n.xana.xbg.xmsi.nsg13_hv_pmos[ids]
tran 10n 50u

* ------------------------------------------------------------------------------
* Final state
* ------------------------------------------------------------------------------
* A failed measure leaves its vector undefined, so the figures below cannot
* be formed and the run is void.
meas tran pd_fall when v(pd)=0.5*v(vddd_src) fall=1
let vref       = v(xana.vref)
let last       = length(vref) - 1
let vfinal     = vref[last]
let vsleep     = vref[0]
let kick       = abs(@n.xana.xbg.xmsi.nsg13_hv_pmos[ids])
let kick_end   = kick[last] * 1e6
let kick_peak  = maximum(kick) * 1e6
echo "vref_final_v = $&vfinal"
echo "vref_sleep_v = $&vsleep"
echo "startup_off_ua = $&kick_end"
echo "startup_peak_ua = $&kick_peak"

* ------------------------------------------------------------------------------
* Wake time, last sample outside 1 % of the final VREF, from pd falling
* ------------------------------------------------------------------------------
* A core that never started also sits still, so the time is printed only
* when VREF ends in its working range and the start-up branch has let go.
* Without it the row has no figure and fails.
let away   = abs(vref - vfinal) gt (0.01 * vfinal)
let wake   = (maximum(time * away) - pd_fall) * 1e6
let alive  = (vfinal ge 1.00) and (vfinal le 1.08) and (kick_end lt 0.1)
if alive
  echo "wake_us = $&wake"
else
  echo "wake_time: core not running at 50 us, no wake time"
end
.endc

.end
