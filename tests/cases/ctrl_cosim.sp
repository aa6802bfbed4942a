pantherm_ctrl by d_cosim, one start from reset
* ==============================================================================
* ctrl_cosim.sp    wake-up wait of the compiled logic in d_cosim
* ==============================================================================
* The test writes the path of its own Icarus image in place of IMAGE.

.model ctrl       d_cosim simulation="ivlng" sim_args=["IMAGE"]
.model to_logic   adc_bridge in_low=0.6 in_high=0.6
.model from_logic dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=1n t_fall=1n
.model host_clock d_osc cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0

* host pins, start across the rising clock edge at 1.025 us
VCONTROL control 0 1
ACLK     control d_clk host_clock
VRST     rst_n     0 PWL(0 0 200n 0 202n 1.2)
VSTART   start     0 PWL(0 0 1.01u 0 1.012u 1.2 1.06u 1.2 1.062u 0)
VTEST    test_mode 0 0
VPTAT    osc_ptat  0 0
VREF     osc_ref   0 0

AIN   [rst_n start test_mode osc_ptat osc_ref]
+     [d_rst_n d_start d_test_mode d_osc_ptat d_osc_ref] to_logic
ACTRL [d_clk d_rst_n d_start d_test_mode d_osc_ptat d_osc_ref]
+     [d_run d_pd d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+      d_done d_busy d_osc_ptat_o d_osc_ref_o d_gate] ctrl
AOUT  [d_run d_pd d_busy] [run pd busy] from_logic

.control
tran 10n 30u
meas tran pd_high   find v(pd) at=0.9u
meas tran pd_fall   when v(pd)=0.6 fall=1
meas tran run_rise  when v(run)=0.6 rise=1
meas tran busy_rise when v(busy)=0.6 rise=1
if pd_fall > 0 and run_rise > 0
  print pd_high pd_fall run_rise busy_rise
end
.endc
.end
