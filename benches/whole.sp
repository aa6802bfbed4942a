pantherm whole circuit, two test-mode conversions with the logic by d_cosim
* ==============================================================================
* whole.sp    analog on transistors, pantherm_ctrl by d_cosim
* ==============================================================================
* The compiled logic comes from 'make rtl'. The logic inside d_cosim draws no
* supply current in simulation, so supply_ua holds the analog macro and the
* run buffer only.

.include $ROOT/blocks/pantherm_analog.spice

* A relative tolerance of 3e-4 here, against 1e-4 for the period benches,
* cuts the time points of this run by about a quarter. The code and its
* period-ratio prediction come from the same run, and a count is 2% of the
* test-mode code.
.option reltol=3e-4

.csparam vth={vddd/2}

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
* The clock comes from the host logic further down. The first start is a
* pulse across the clock edge at 2.05 us, and the second is made from done.
* The pins carry no capacitance, because a clock pin of 5 fF behind 100 ohm
* doubled the run time and the bridges load nothing.
RCLK   clk_drive clk 100
VRST   rst_src 0 PWL(0 0 200n 0 202n {vddd})
RRST   rst_src rst_n 1k
VTEST  test_src 0 {vddd}
RTEST  test_src test_mode 1k
VFIRST first_src 0 PWL(0 0 2.02u 0 2.022u {vddd} 2.07u {vddd} 2.072u 0)
RFIRST first_src first 1k

* ------------------------------------------------------------------------------
* Analog macro
* ------------------------------------------------------------------------------
XANA   vdda vddd 0 run pd t4 t3 t2 t1 t0 osc_ptat osc_ref pantherm_analog
CRUN   run      0 10f
CPTAT  osc_ptat 0 10f
CREF   osc_ref  0 10f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* run and pd drive the analog through kit buffers
XBRUN  run run_logic vddd 0 sg13g2_buf_1
XBPD   pd  pd_logic  vddd 0 sg13g2_buf_1

.model to_logic   adc_bridge in_low={vddd/2} in_high={vddd/2}
* The logic outputs ramp over 1 ns into the kit buffer, which gives run its
* real edge. A 0.2 ns bridge ramp that starts inside an analog step switched
* the buffer, the run level-up and both phase drivers in one Newton solve, and
* at ff and 125 C that solve diverged.
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n
.model code_bit   dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=0.2n t_fall=0.2n
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pantherm_ctrl_cosim.vvp"]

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
* Host logic
* ------------------------------------------------------------------------------
* done is sampled on the falling clock edge and start is raised for one clock,
* so the logic sees start on the first rising edge after done. Only the first
* done is answered. The clock stops at the second done, because each clock
* edge costs the analog solver about ten timesteps.
.model host_drive dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=2n t_fall=2n
.model host_clock d_osc cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
.model host_inv   d_inverter
.model host_ff    d_dff
.model host_and   d_and
.model host_or    d_or
.model host_nand  d_nand

AHIGH  [vddd first] [d_high d_first] to_logic
AOSC   0 d_clk_free host_clock
AFREE  [d_seen d_done_in] d_clk_enable host_nand
AGATE  [d_clk_free d_clk_enable] d_clk_host host_and
ACLK   [d_clk_host] [clk_drive] host_drive
ACLKN  d_clk d_clk_n host_inv
ADONE1 d_done_in d_clk_n null null d_done1 d_done1_n host_ff
ADONE2 d_done1 d_clk_n null null d_done2 d_done2_n host_ff
ASEEN  d_high d_done2 null null d_seen d_seen_n host_ff
AAGAIN [d_done1 d_done2_n d_seen_n] d_again host_and
ASTART [d_first d_again] d_start_host host_or
ADONE  [done] [d_done_in] to_logic
AHOST  [d_start_host] [start_drive] host_drive
RSTART start_drive start 1k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(osc_ptat) v(osc_ref) v(run) v(done) v(gate) v(code) i(vdda) i(vddd)
tran 10n 200u

* gate windows
meas tran gate_on_a   when v(gate)=$&vth rise=1
meas tran gate_off_a  when v(gate)=$&vth fall=1
meas tran gate_on_b   when v(gate)=$&vth rise=2
meas tran gate_off_b  when v(gate)=$&vth fall=2
meas tran done_at_a   when v(done)=$&vth rise=1
meas tran done_at_b   when v(done)=$&vth rise=2
meas tran code_a find v(code) when v(done)=$&vth rise=1
meas tran code_b find v(code) when v(done)=$&vth rise=2

* PTAT edges that open and close each gate
let look_on_a  = gate_on_a - 50n
let look_off_a = gate_off_a - 50n
let look_on_b  = gate_on_b - 50n
let look_off_b = gate_off_b - 50n
meas tran ptat_first_a when v(osc_ptat)=$&vth rise=last from=$&look_on_a to=$&gate_on_a
meas tran ptat_last_a  when v(osc_ptat)=$&vth rise=last from=$&look_off_a to=$&gate_off_a
meas tran ptat_first_b when v(osc_ptat)=$&vth rise=last from=$&look_on_b to=$&gate_on_b
meas tran ptat_last_b  when v(osc_ptat)=$&vth rise=last from=$&look_off_b to=$&gate_off_b

* VREF edges inside each window
meas tran ref_first_a when v(osc_ref)=$&vth rise=1 from=$&ptat_first_a
meas tran ref_last_a  when v(osc_ref)=$&vth rise=last from=$&ptat_first_a to=$&ptat_last_a
meas tran ref_first_b when v(osc_ref)=$&vth rise=1 from=$&ptat_first_b
meas tran ref_last_b  when v(osc_ref)=$&vth rise=last from=$&ptat_first_b to=$&ptat_last_b

* Rising edges are counted on the samples, so the mean periods rest on no
* assumption about how many periods the gate holds. Each count window is moved
* 100 ns past both edges, well clear of them at any period above 250 ns.
let points     = length(time)
let later      = time[1,points-1]
let ptat_up    = v(osc_ptat) gt vth
let ref_up     = v(osc_ref) gt vth
let ptat_rises = ptat_up[1,points-1] gt ptat_up[0,points-2]
let ref_rises  = ref_up[1,points-1] gt ref_up[0,points-2]
let steps      = points - 1

let inside       = (later gt ptat_first_a + 100n) and (later lt ptat_last_a + 100n)
let ptat_count_a = mean(ptat_rises*inside)*steps
let inside       = (later gt ref_first_a + 100n) and (later lt ref_last_a + 100n)
let ref_count_a  = mean(ref_rises*inside)*steps
let inside       = (later gt ptat_first_b + 100n) and (later lt ptat_last_b + 100n)
let ptat_count_b = mean(ptat_rises*inside)*steps
let inside       = (later gt ref_first_b + 100n) and (later lt ref_last_b + 100n)
let ref_count_b  = mean(ref_rises*inside)*steps

let ptat_period_a = (ptat_last_a - ptat_first_a)/ptat_count_a
let ref_period_a  = (ref_last_a - ref_first_a)/ref_count_a
let ptat_period_b = (ptat_last_b - ptat_first_b)/ptat_count_b
let ref_period_b  = (ref_last_b - ref_first_b)/ref_count_b
let predicted_a   = 64*ptat_period_a/ref_period_a
let predicted_b   = 64*ptat_period_b/ref_period_b
let error_a       = code_a - predicted_a
let error_b       = code_b - predicted_b
let code_error    = error_a
if abs(error_b) gt abs(error_a)
  let code_error = error_b
end

* supply current over both conversions
meas tran run_on_a  when v(run)=$&vth rise=1
meas tran run_off_a when v(run)=$&vth fall=1
meas tran run_on_b  when v(run)=$&vth rise=2
meas tran run_off_b when v(run)=$&vth fall=2
let supply = -i(vdda) - i(vddd)
meas tran charge_a integ supply from=$&run_on_a to=$&run_off_a
meas tran charge_b integ supply from=$&run_on_b to=$&run_off_b
let supply_ua = 1e6*(charge_a + charge_b)/(run_off_a - run_on_a + run_off_b - run_on_b)

* Each window must hold a full conversion, and the second start must follow
* the first done within two clocks.
let fault = 0
if ptat_count_a lt 32 or ptat_count_b lt 32 or ref_count_a lt 16 or ref_count_b lt 16
  let fault = 1
end
if gate_off_a le gate_on_a or done_at_a le gate_off_a or run_on_b le done_at_a
  let fault = 1
end
if run_on_b - done_at_a gt 100n or done_at_b le gate_off_b
  let fault = 1
end
if code_a lt 1 or code_b lt 1 or supply_ua le 0
  let fault = 1
end
if fault eq 1
  echo "Error: whole bench: the two conversions did not run as planned"
end

echo "ptat_periods_a = $&ptat_count_a"
echo "ptat_periods_b = $&ptat_count_b"
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "predicted_a = $&predicted_a"
echo "predicted_b = $&predicted_b"
echo "code_error = $&code_error"
echo "supply_ua = $&supply_ua"
.endc

.end
