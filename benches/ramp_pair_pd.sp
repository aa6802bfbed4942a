pantherm ramp_pair_pd: supply current of the converters in power-down
* ==============================================================================
* ramp_pair_pd.sp    power-down current of ramp_pair alone
* ==============================================================================
* VBP and VBPC are held at VDDA through about the on-resistance of the
* bandgap's power-down switches, and VPTAT and VREF sit at ground through the
* strings' resistance, as in power-down. O2 of both comparators starts at
* mid-rail (.ic holds it through the operating point and the transient
* releases it), so an O2 left undriven shows as crossbar current in the output
* inverter. The current is read at the end of the run.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 1
VDDD   vddd_src 0 {vddd}
RDDD   vddd_src vddd 1

* ------------------------------------------------------------------------------
* Bias and inputs of a powered-down bandgap and trim
* ------------------------------------------------------------------------------
RBP    vdda     vbp   10k
RBPC   vdda     vbpc  10k
RPTAT  vptat    0     73k
RREF   vref     0     39k

* ------------------------------------------------------------------------------
* Run low
* ------------------------------------------------------------------------------
VRUN   run_src  0 0
RRUN   run_src  run 1k
CRUN   run      0 5f

* ------------------------------------------------------------------------------
* Block and logic-input loads
* ------------------------------------------------------------------------------
XDUT   vdda vddd 0 vbp vbpc vptat vref run osc_ptat osc_ref ramp_pair
CPTAT  osc_ptat 0 10f
CREF   osc_ref  0 10f

.ic v(xdut.xconvp.xcmp.o2)={vdd/2} v(xdut.xconvr.xcmp.o2)={vdd/2}

.control
save i(VDDA) i(VDDD) v(vdda) v(xdut.xconvp.xcmp.o2) v(xdut.xconvr.xcmp.o2)
tran 10n 10u

* ------------------------------------------------------------------------------
* Current over the last 2 us, O2 at the end
* ------------------------------------------------------------------------------
* A failed measure leaves its vector undefined, so the figures below cannot
* be formed and the run is void.
let supply = -i(VDDA) - i(VDDD)
meas tran pd_avg avg supply from=8u to=10u
let last     = length(time) - 1
let pd_ua    = pd_avg * 1e6
let o2p_drop = v(vdda)[last] - v(xdut.xconvp.xcmp.o2)[last]
let o2r_drop = v(vdda)[last] - v(xdut.xconvr.xcmp.o2)[last]
echo "pd_ua = $&pd_ua"
echo "o2p_drop_v = $&o2p_drop"
echo "o2r_drop_v = $&o2r_drop"
.endc

.end
