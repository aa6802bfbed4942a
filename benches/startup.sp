pantherm startup: VREF settling after a 1 us supply ramp
* ==============================================================================
* startup.sp    bandgap start-up from zero supplies
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and trim pins, ramped together from 0 V
* ------------------------------------------------------------------------------
VDDA  vdda_src 0 pwl(0 0 1u {vdd})
RDDA  vdda_src vdda 10
VDDD  vddd_src 0 pwl(0 0 1u {vddd})
RDDD  vddd_src vddd 10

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

* ------------------------------------------------------------------------------
* Bandgap and trim
* ------------------------------------------------------------------------------
XBG   vdda 0 vbp vbpc e3 bandgap
XTRIM vdda vddd 0 vbp vbpc e3 vref vptat t4 t3 t2 t1 t0 trim

* ------------------------------------------------------------------------------
* Loads as in the converters
* ------------------------------------------------------------------------------
XCREF vref  0 cap_cmim w=58u l=58u
XCPT  vptat 0 cap_cmim w=58u l=58u
CGREF vref  0 5f
CGPT  vptat 0 5f

.control
save v(vref) i(VDDA) @n.xbg.xmsi.nsg13_hv_pmos[ids] @n.xbg.xmsk1.nsg13_hv_nmos[ids]
tran 10n 60u 0 20n uic

* Settle time is the last sample outside 1 % of the final VREF.
let vref   = v(vref)
let last   = length(vref) - 1
let vfinal = vref[last]
let away   = abs(vref - vfinal) gt (0.01 * vfinal)
let settle = maximum(time * away) * 1e6

let kick   = abs(@n.xbg.xmsi.nsg13_hv_pmos[ids])
let keeper = abs(@n.xbg.xmsk1.nsg13_hv_nmos[ids])
let supply = -i(VDDA)
let kick_end   = kick[last] * 1e6
let keeper_end = keeper[last] * 1e6
let kick_peak  = maximum(kick) * 1e6
let supply_end = supply[last] * 1e6
echo "settle_us = $&settle"
echo "vref_final_v = $&vfinal"
echo "startup_off_ua = $&kick_end"
echo "startup_peak_ua = $&kick_peak"
echo "keeper_ua = $&keeper_end"
echo "supply_ua = $&supply_end"
.endc

.end
