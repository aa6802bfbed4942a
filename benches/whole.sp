pantherm whole circuit, one test-mode conversion from reset with the logic by d_cosim
* ==============================================================================
* whole.sp    analog on transistors, pantherm_ctrl by d_cosim
* ==============================================================================
* The compiled logic comes from 'make rtl'. The logic inside d_cosim draws no
* supply current in simulation, so supply_ua holds the analog macro and the
* run and pd buffers only.

.include $ROOT/blocks/pantherm_analog.spice

* A relative tolerance of 3e-4 here, against 1e-4 for the period benches,
* cuts the time points of this run by about a quarter. The code and its
* period-ratio prediction come from the same run, and a count is 2% of the
* test-mode code.
.option reltol=3e-4

.param clock=50n
.csparam vth={vddd/2}
.csparam clock_period={clock}
.csparam wake_periods=512

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 1
VDDD   vddd_src 0 {vddd}
RDDD   vddd_src vddd 1

* trim code 16
VTRIM  trim_src 0 {vddd}
RT4    trim_src t4 10k
RT3    t3 0 10k
RT2    t2 0 10k
RT1    t1 0 10k
RT0    t0 0 10k

* ------------------------------------------------------------------------------
* Host pins
* ------------------------------------------------------------------------------
* The host pins carry no capacitance, because the bridges load nothing and a
* clock pin of 5 fF behind 100 ohm doubled the run time.

* host clock, 20 MHz, rising at 12.5 ns and every 50 ns after
* The clock is a smooth source with edges of about 3 ns (10 to 90%), so it
* sets no breakpoints. A pulse source puts two on every edge, and each one
* restarts the integration with a short step (about ten time points an edge),
* and a dac_bridge clock cost 13% more points in conversion than this one. The
* logic sees each edge at the first time point past the threshold, at most one
* 10 ns step late, which moves no decision of the clk domain because every
* input from the analog is synchronised.
BCLK   clk_src 0 V = {vddd/2}*(1 - tanh(6*cos({2*pi/clock}*time)))
RCLK   clk_src clk 100

* reset released at 200 ns, then one start across the clock edge at 2.0625 us
* The operating point is taken before the logic has seen a clock edge, so pd
* reads low there and rises at the first edge, 15 ns in.
VRST   rst_src 0 PWL(0 0 200n 0 202n {vddd})
RRST   rst_src rst_n 1k
VSTART start_src 0 PWL(0 0 2.03u 0 2.032u {vddd} 2.09u {vddd} 2.092u 0)
RSTART start_src start 1k
VTEST  test_src 0 {vddd}
RTEST  test_src test_mode 1k

* ------------------------------------------------------------------------------
* Analog macro
* ------------------------------------------------------------------------------
XANA   vdda vddd 0 run pd t4 t3 t2 t1 t0 osc_ptat osc_ref pantherm_analog
CRUN   run      0 10f
CPD    pd       0 10f
CPTAT  osc_ptat 0 10f
CREF   osc_ref  0 10f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* run and pd drive the analog through kit buffers
XBRUN  run run_logic vddd 0 sg13g2_buf_1
XBPD   pd  pd_logic  vddd 0 sg13g2_buf_1

.model to_logic   adc_bridge in_low={vddd/2} in_high={vddd/2}
* The logic outputs ramp over 1 ns into the kit buffers, which give run and pd
* their real edges. A 0.2 ns bridge ramp that starts inside an analog step
* switched the buffer, the run level-up and both phase drivers in one Newton
* solve, and at ff and 125 C that solve diverged.
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n
.model code_bit   dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=0.2n t_fall=0.2n
* d_cosim runs the logic only up to accepted time points, so an output lies in
* the past when it appears. One that lies further back than the model's delay
* makes ngspice redo the step, and a redo that fails leaves the logic ahead of
* the analog (time reversal in the Icarus shim). A delay above the 10 ns largest
* step sends every output forward, and the logic's 12 ns matter to no figure
* below, since run, pd and the gate move by the same time at both edges.
.model ctrl d_cosim simulation="ivlng" delay=12n
+      sim_args=["$ROOT/build/rtl/pantherm_ctrl_cosim.vvp"]

AIN    [clk rst_n start test_mode osc_ptat osc_ref]
+      [d_clk d_rst_n d_start d_test_mode d_osc_ptat d_osc_ref] to_logic
ACTRL  [d_clk d_rst_n d_start d_test_mode d_osc_ptat d_osc_ref]
+      [d_run d_pd d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+       d_done d_busy d_osc_ptat_o d_osc_ref_o d_gate] ctrl
AOUT   [d_run d_pd d_done d_gate] [run_logic pd_logic done gate] from_logic
ACODE  [d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+      [c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] code_bit

* code as one node, 1 V a count
BCODE  code 0 V = 4096*v(c12) + 2048*v(c11) + 1024*v(c10) + 512*v(c9) + 256*v(c8)
+                + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3)
+                + 4*v(c2) + 2*v(c1) + v(c0)

* ------------------------------------------------------------------------------
* End of the run
* ------------------------------------------------------------------------------
* The run stops two clock periods after done, so pd can be read high again.
.model end_flop   d_dff
.model end_bridge dac_bridge out_low=0 out_high=1 out_undef=0
AEND1  d_done  d_clk null null d_done1 d_done1_n end_flop
AEND2  d_done1 d_clk null null d_done2 d_done2_n end_flop
AENDB  [d_done2] [finished] end_bridge

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(osc_ptat) v(osc_ref) v(start) v(run) v(pd) v(done) v(gate) v(code) v(finished)
+    i(vdda) i(vddd)
* The latest end allows the slowest conversion (ss and -40 C, 1.15 us a PTAT
* period, about 112 us in all) with 40% to spare.
stop when v(finished) > 0.5
tran 10n 160u

* sequence
meas tran start_at   when v(start)=$&vth rise=1
meas tran pd_fall    when v(pd)=$&vth fall=1
meas tran run_on     when v(run)=$&vth rise=1
meas tran run_off    when v(run)=$&vth fall=1
meas tran gate_on    when v(gate)=$&vth rise=1
meas tran gate_off   when v(gate)=$&vth fall=1
meas tran done_at    when v(done)=$&vth rise=1
meas tran pd_before  min v(pd) from=100n to=$&start_at
meas tran code_out   find v(code) when v(done)=$&vth rise=1
let points     = length(time)
let end_at     = time[points-1]
let pd_end     = v(pd)[points-1]
let pd_and_run = vecmax((v(pd) gt vth) and (v(run) gt vth))
let wake       = (run_on - pd_fall)/clock_period

* PTAT edges that open and close the gate
let look_on  = gate_on - 50n
let look_off = gate_off - 50n
meas tran ptat_first when v(osc_ptat)=$&vth rise=last from=$&look_on to=$&gate_on
meas tran ptat_last  when v(osc_ptat)=$&vth rise=last from=$&look_off to=$&gate_off

* VREF edges inside the window
meas tran ref_first when v(osc_ref)=$&vth rise=1 from=$&ptat_first
meas tran ref_last  when v(osc_ref)=$&vth rise=last from=$&ptat_first to=$&ptat_last

* Rising edges are counted on the samples, so the mean periods rest on no
* assumption about how many periods the gate holds. Each count window is moved
* 100 ns past both edges, well clear of them at any period above 250 ns.
let later      = time[1,points-1]
let ptat_up    = v(osc_ptat) gt vth
let ref_up     = v(osc_ref) gt vth
let ptat_rises = ptat_up[1,points-1] gt ptat_up[0,points-2]
let ref_rises  = ref_up[1,points-1] gt ref_up[0,points-2]
let steps      = points - 1
let inside     = (later gt ptat_first + 100n) and (later lt ptat_last + 100n)
let ptat_count = mean(ptat_rises*inside)*steps
let inside     = (later gt ref_first + 100n) and (later lt ref_last + 100n)
let ref_count  = mean(ref_rises*inside)*steps

let ptat_period = (ptat_last - ptat_first)/ptat_count
let ref_period  = (ref_last - ref_first)/ref_count
let predicted   = 64*ptat_period/ref_period
let code_error  = code_out - predicted

* supply current from run rising to run falling
let supply = -i(vdda) - i(vddd)
meas tran charge integ supply from=$&run_on to=$&run_off
let supply_ua = 1e6*charge/(run_off - run_on)

* The conversion must follow the product's sequence: pd high from reset to the
* start, run only after the whole wake-up wait, exactly the 64 PTAT periods of
* test mode in the gate, done after the gate, pd high again after done, and pd
* never high while run is high. Each broken step prints an Error line. The
* figures are printed only when every step held, and a step whose measure
* failed leaves sequence_held at zero.
let sequence_held = 0
if pd_before le vth or pd_fall le start_at
  echo "Error: whole bench: pd was not high from reset to the start"
end
if wake lt wake_periods - 0.5
  echo "Error: whole bench: run rose $&wake clock periods after pd fell"
end
if abs(ptat_count - 64) gt 0.5 or ref_count lt 16 or gate_off le gate_on
  echo "Error: whole bench: the gate held $&ptat_count PTAT periods, not 64"
end
if done_at le gate_off or run_off le run_on or code_out lt 1 or supply_ua le 0
  echo "Error: whole bench: the conversion did not end with done"
end
if pd_end le vth or end_at le done_at
  echo "Error: whole bench: pd was not high again after done"
end
if pd_and_run gt 0
  echo "Error: whole bench: pd and run were high together"
end
let sequence_held = (pd_before gt vth) and (pd_fall gt start_at) and (wake ge wake_periods - 0.5) and (abs(ptat_count - 64) lt 0.5) and (ref_count ge 16) and (gate_off gt gate_on) and (done_at gt gate_off) and (run_off gt run_on) and (code_out ge 1) and (supply_ua gt 0) and (pd_end gt vth) and (end_at gt done_at) and (pd_and_run eq 0)

let wake_us = (run_on - pd_fall)*1e6
let end_us  = end_at*1e6
echo "wake_us = $&wake_us"
echo "ptat_periods = $&ptat_count"
echo "ref_periods = $&ref_count"
echo "end_us = $&end_us"
echo "time_points = $&points"
if sequence_held
  echo "code = $&code_out"
  echo "predicted = $&predicted"
  echo "code_error = $&code_error"
  echo "supply_ua = $&supply_ua"
else
  echo "Error: whole bench: the sequence did not run as planned"
end
.endc

.end
