pantherm pd_current: supply current of pantherm_analog in power-down
* ==============================================================================
* pd_current.sp    power-down current of the whole analog macro
* ==============================================================================
* Leakage moves a floating node only a few tenths of a volt in a short
* transient, so the nodes that power-down must hold start at mid-rail (.ic
* holds them through the operating point and the transient releases them). A
* node left undriven then stays between the rails and shows as crossbar
* current. The current is read once the held nodes have reached their rails.

.include $ROOT/blocks/pantherm_analog.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 10
VDDD   vddd_src 0 {vddd}
RDDD   vddd_src vddd 10

* ------------------------------------------------------------------------------
* Logic inputs: power-down, run low, trim code 16
* ------------------------------------------------------------------------------
VPD    pd_src   0 {vddd}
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

* ------------------------------------------------------------------------------
* Held nodes at mid-rail
* ------------------------------------------------------------------------------
* ramp_pair is simulated from its extraction, whose nets are flat (x1/n becomes
* x1_n), and signoff does not rename nets below the macro's own instance.
.ic v(xana.xramp.xconvp_xcmp_o2)={vdd/2} v(xana.xramp.xconvr_xcmp_o2)={vdd/2}
.ic v(xana.xbg.su)={vdd/2} v(xana.xbg.vbn)={vdd/2} v(xana.vbp)={vdd/2} v(xana.vbpc)={vdd/2}

.control
save i(VDDA) i(VDDD) v(vdda) v(xana.xramp.xconvp_xcmp_o2) v(xana.xramp.xconvr_xcmp_o2)
+    v(xana.xbg.su) v(xana.xbg.vbn) v(xana.vbp) v(xana.vbpc)
tran 10n 20u

* ------------------------------------------------------------------------------
* Current over the last 2 us, held nodes at the end
* ------------------------------------------------------------------------------
* A failed measure leaves its vector undefined, so the figures below cannot
* be formed and the run is void.
let supply = -i(VDDA) - i(VDDD)
meas tran pd_avg avg supply from=18u to=20u
meas tran peak   max supply from=0 to=20u
let last     = length(time) - 1
let pd_ua    = pd_avg * 1e6
let peak_ua  = peak * 1e6
let rail     = v(vdda)[last]
let o2p_v    = v(xana.xramp.xconvp_xcmp_o2)[last]
let o2r_v    = v(xana.xramp.xconvr_xcmp_o2)[last]
let su_v     = v(xana.xbg.su)[last]
let vbn_v    = v(xana.xbg.vbn)[last]
let vbp_v    = v(xana.vbp)[last]
let vbpc_v   = v(xana.vbpc)[last]
let o2p_drop = rail - o2p_v
let o2r_drop = rail - o2r_v
let su_drop  = rail - su_v
let vbp_drop = rail - vbp_v
let vbpc_drop = rail - vbpc_v
echo "pd_ua = $&pd_ua"
echo "peak_ua = $&peak_ua"
echo "o2p_drop_v = $&o2p_drop"
echo "o2r_drop_v = $&o2r_drop"
echo "su_drop_v = $&su_drop"
echo "vbp_drop_v = $&vbp_drop"
echo "vbpc_drop_v = $&vbpc_drop"
echo "vbn_v = $&vbn_v"
.endc

.end
