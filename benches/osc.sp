pantherm osc: oscillator periods at trim codes 0 and 31
* ==============================================================================
* osc.sp    converter periods, fastest clock and largest mu
* ==============================================================================
* The operating point is taken with run low, so the bandgap has settled and
* every ramp sits at ground. Run then rises once and the first 2 us are dropped
* (five time constants of the VIN decoupling). The code-0 run times two full
* periods of each oscillator, which give the fastest clock and the reference
* period of mu at code 0 to better than 2e-4 of four. The code-31 run times
* four PTAT periods, the window over which the VPTAT shift is averaged, and two
* VREF periods for the largest mu.

.include $ROOT/blocks/pantherm_analog.spice

* the period runs' relative tolerance (pantherm/sim.py)
.option reltol=3e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 1
VDDD   vddd_src 0 {vddd}
RDDD   vddd_src vddd 1
VHALF  half     0 {vddd/2}

* ------------------------------------------------------------------------------
* Trim pins, code 0 first
* ------------------------------------------------------------------------------
VT4    t4_src   0 0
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
* Run, one 1 ns edge at 20 ns
* ------------------------------------------------------------------------------
VRUN   run_src  0 PWL(0 0 20n 0 21n {vddd})
RRUN   run_src  run 1k
CRUN   run      0 5f

* ------------------------------------------------------------------------------
* Macro and logic-input loads
* ------------------------------------------------------------------------------
XANA   vdda vddd 0 run 0 t4 t3 t2 t1 t0 osc_ptat osc_ref pantherm_analog
CPTAT  osc_ptat 0 10f
CREF   osc_ref  0 10f

* ------------------------------------------------------------------------------
* End of each run
* ------------------------------------------------------------------------------
* Rising edges after 2 us are counted, to three on both clocks for the five
* crossings of the code-0 run, and for the code-31 run to five on the PTAT clock
* (nine crossings) and three on the VREF clock. Each run stops once the clocks
* that it times are counted.
VWIN   window   0 PWL(0 0 2u 0 2.001u {vddd})
.model edge_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}
.model stop_bridge dac_bridge out_low=0 out_high=1 out_undef=0
.model count_flop  d_dff
.model count_and   d_and
.model count_inv   d_inverter
AEDGES [osc_ptat osc_ref window] [d_ptat d_ref d_window] edge_bridge
AHOLD  d_window d_hold count_inv

APTAT0 d_ptat_n0 d_ptat    null d_hold d_ptat_b0 d_ptat_n0 count_flop
APTAT1 d_ptat_n1 d_ptat_n0 null d_hold d_ptat_b1 d_ptat_n1 count_flop
APTAT2 d_ptat_n2 d_ptat_n1 null d_hold d_ptat_b2 d_ptat_n2 count_flop
APTAT3 [d_ptat_b0 d_ptat_b1] d_ptat_three count_and
APTAT5 [d_ptat_b0 d_ptat_b2] d_ptat_five count_and
APTATL d_window d_ptat_three null d_hold d_ptat_third d_ptat_short count_flop
APTATK d_window d_ptat_five null d_hold d_ptat_full d_ptat_open count_flop

AREF0  d_ref_n0 d_ref    null d_hold d_ref_b0 d_ref_n0 count_flop
AREF1  d_ref_n1 d_ref_n0 null d_hold d_ref_b1 d_ref_n1 count_flop
AREF3  [d_ref_b0 d_ref_b1] d_ref_three count_and
AREFK  d_window d_ref_three null d_hold d_ref_third d_ref_short count_flop

ABOTH  [d_ptat_third d_ref_third] d_both_third count_and
AALL   [d_ptat_full d_ref_third] d_all_counted count_and
ADONE  [d_all_counted d_both_third] [all_counted both_counted] stop_bridge

.control
save v(half) v(osc_ptat) v(osc_ref) v(xana.vptat) v(xana.vref) v(vddd_src) both_counted all_counted

* ------------------------------------------------------------------------------
* Periods after the first 2 us, two at code 0, then four at code 31
* ------------------------------------------------------------------------------
* One code a run keeps the matrix to one macro. The code-0 run stops once both
* clocks are counted, at the latest at 10 us, which the slowest VREF clock (2.1 us
* a period at ss and -40 C) needs. The VREF tap is ganged with the VPTAT tap,
* so the code-31 run times the VREF clock again for the largest mu. A failed
* measure leaves its vector undefined, so the figures below cannot be formed and
* the run is void.
stop when v(both_counted) > 0.5
tran 10n 10u
meas tran p0_start when v(osc_ptat)=v(half) cross=1 td=2u
meas tran p0_end   when v(osc_ptat)=v(half) cross=5 td=2u
meas tran r0_start when v(osc_ref)=v(half)  cross=1 td=2u
meas tran r0_end   when v(osc_ref)=v(half)  cross=5 td=2u
let tp0 = (p0_end - p0_start) / 2
let tr0 = (r0_end - r0_start) / 2
meas tran vptat0 avg v(xana.vptat) from=p0_start to=p0_end
meas tran vref0  avg v(xana.vref)  from=r0_start to=r0_end
let vhigh = v(vddd_src)[0]

alter VT4 dc = $&vhigh
alter VT3 dc = $&vhigh
alter VT2 dc = $&vhigh
alter VT1 dc = $&vhigh
alter VT0 dc = $&vhigh
delete all
save v(half) v(osc_ptat) v(osc_ref) v(xana.vptat) v(xana.vref) v(vddd_src) both_counted all_counted
stop when v(all_counted) > 0.5
tran 10n 10u
meas tran p31_start when v(osc_ptat)=v(half) cross=1 td=2u
meas tran p31_end   when v(osc_ptat)=v(half) cross=9 td=2u
meas tran r31_start when v(osc_ref)=v(half)  cross=1 td=2u
meas tran r31_end   when v(osc_ref)=v(half)  cross=5 td=2u
let tp31 = (p31_end - p31_start) / 4
let tr31 = (r31_end - r31_start) / 2
meas tran vref31 avg v(xana.vref) from=r31_start to=r31_end

* ------------------------------------------------------------------------------
* VPTAT shift from switching, code 31
* ------------------------------------------------------------------------------
* run is low at the operating point
let vptat_idle = v(xana.vptat)[0]
meas tran vptat_run  avg v(xana.vptat) from=p31_start to=p31_end
let kick = (vptat_run - vptat_idle) / vptat_idle * 100

* ------------------------------------------------------------------------------
* Half-period law of the PTAT converter, t = a VIN + b, from the two codes
* ------------------------------------------------------------------------------
let slope = (tp31 - tran1.tp0) / 2 / (vptat_run - tran1.vptat0)
let delay = tran1.tp0 / 2 - slope * tran1.vptat0
let slope_ns_v = slope * 1e9
let delay_ns   = delay * 1e9

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let fmax = 1e-6 / tran1.tp0
if 1e-6 / tran1.tr0 > fmax
  let fmax = 1e-6 / tran1.tr0
end
if 1e-6 / tp31 > fmax
  let fmax = 1e-6 / tp31
end
if 1e-6 / tr31 > fmax
  let fmax = 1e-6 / tr31
end
let mu0    = tran1.tp0 / tran1.tr0
let mu31   = tp31 / tr31
let tp0_ns  = tran1.tp0 * 1e9
let tr0_ns  = tran1.tr0 * 1e9
let tp31_ns = tp31 * 1e9
let tr31_ns = tr31 * 1e9
let vptat0_v  = tran1.vptat0
let vptat31_v = vptat_run
let vref_v    = tran1.vref0
let vref31_v  = vref31
echo "fmax_mhz = $&fmax"
echo "mu_max = $&mu31"
echo "mu_min = $&mu0"
echo "vptat_kick_pct = $&kick"
echo "tp0_ns = $&tp0_ns"
echo "tr0_ns = $&tr0_ns"
echo "tp31_ns = $&tp31_ns"
echo "tr31_ns = $&tr31_ns"
echo "vptat0_v = $&vptat0_v"
echo "vptat31_v = $&vptat31_v"
echo "vref_v = $&vref_v"
echo "vref31_v = $&vref31_v"
echo "slope_ns_v = $&slope_ns_v"
echo "delay_ns = $&delay_ns"
.endc

.end
