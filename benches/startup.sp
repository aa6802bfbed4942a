pantherm startup: VREF settling of the whole macro after a 1 us supply ramp
* ==============================================================================
* startup.sp    start-up of pantherm_analog from zero supplies
* ==============================================================================
* The whole macro is started, so VBP and VBPC carry every PTAT copy and their
* wiring. Run and pd stay low, as after power-up.

.include $ROOT/blocks/pantherm_analog.spice

* ------------------------------------------------------------------------------
* Supplies and trim pins, ramped together from 0 V
* ------------------------------------------------------------------------------
VDDA  vdda_src 0 pwl(0 0 1u {vdd})
RDDA  vdda_src vdda 10
VDDD  vddd_src 0 pwl(0 0 1u {vddd})
RDDD  vddd_src vddd 10

* code 16
VT4   t4_src 0 pwl(0 0 1u {vddd})
VT3   t3_src 0 0
VT2   t2_src 0 0
VT1   t1_src 0 0
VT0   t0_src 0 0
RT4   t4_src t4 1k
RT3   t3_src t3 1k
RT2   t2_src t2 1k
RT1   t1_src t1 1k
RT0   t0_src t0 1k

VRUN  run_src 0 0
RRUN  run_src run 1k
CRUN  run     0 5f

* ------------------------------------------------------------------------------
* Macro and logic-input loads
* ------------------------------------------------------------------------------
XANA  vdda vddd 0 run 0 t4 t3 t2 t1 t0 osc_ptat osc_ref pantherm_analog
CPTAT osc_ptat 0 10f
CREF  osc_ref  0 10f

.control
save v(xana.vref) i(VDDA) @n.xana.xbg.xmsi.nsg13_hv_pmos[ids] @n.xana.xbg.xmsk1.nsg13_hv_nmos[ids]
tran 10n 60u 0 20n uic

* ------------------------------------------------------------------------------
* Final state
* ------------------------------------------------------------------------------
let vref   = v(xana.vref)
let last   = length(vref) - 1
let vfinal = vref[last]
let kick   = abs(@n.xana.xbg.xmsi.nsg13_hv_pmos[ids])
let keeper = abs(@n.xana.xbg.xmsk1.nsg13_hv_nmos[ids])
let supply = -i(VDDA)
let kick_end   = kick[last] * 1e6
let keeper_end = keeper[last] * 1e6
let kick_peak  = maximum(kick) * 1e6
let supply_end = supply[last] * 1e6
echo "vref_final_v = $&vfinal"
echo "startup_off_ua = $&kick_end"
echo "startup_peak_ua = $&kick_peak"
echo "keeper_ua = $&keeper_end"
echo "supply_ua = $&supply_end"

* ------------------------------------------------------------------------------
* Settle time, last sample outside 1 % of the final VREF
* ------------------------------------------------------------------------------
* A core that never started also sits still, so the time is printed only
* when VREF ends in its working range and the start-up branch has let go.
* Without it the row has no figure and fails.
let away   = abs(vref - vfinal) gt (0.01 * vfinal)
let settle = maximum(time * away) * 1e6
let alive  = (vfinal ge 1.00) and (vfinal le 1.08) and (kick_end lt 0.1)
if alive
  echo "settle_us = $&settle"
else
  echo "startup: core not running at 60 us, no settle time"
end
.endc

.end
