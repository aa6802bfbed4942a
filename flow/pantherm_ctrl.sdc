# ==============================================================================
# pantherm_ctrl.sdc    timing constraints of the conversion control
# ==============================================================================

current_design pantherm_ctrl

set clk_period 50.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk      -period $clk_period [get_ports clk]
create_clock -name osc_ptat -period $clk_period [get_ports osc_ptat]
create_clock -name osc_ref  -period $clk_period [get_ports osc_ref]

# Every crossing passes a two-flop synchroniser, and code is held while done
# is high, so no path between the domains is timed.
set_clock_groups -asynchronous -group clk -group osc_ptat -group osc_ref

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition  0.20 [all_clocks]

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

set host_inputs [get_ports {rst_n start test_mode}]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $host_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {run code* done busy}]

# The oscillator pins are combinational copies of the oscillator clocks.
set_output_delay [expr {0.2 * $clk_period}] -clock osc_ptat [get_ports osc_ptat_o]
set_output_delay [expr {0.2 * $clk_period}] -clock osc_ref  [get_ports osc_ref_o]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $host_inputs
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
