# ==============================================================================
# sta.tcl    routed timing and power figures at both corners
# ==============================================================================

# Runs after the final report, with the extracted parasitics loaded. The
# project's constraints are read again in place of the flow's written copy,
# so the derate is certain to apply.
source $::env(PANTHERM_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

foreach clock [all_clocks] {
    puts [format "pantherm clock %s %.4f" [get_name $clock] [get_property $clock period]]
}

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
        if {[llength $paths] == 0} {
            puts "pantherm slack $check $corner none"
        }
        foreach path $paths {
            puts [format "pantherm slack %s %s %.4f" $check $corner [get_property $path slack]]
        }
    }
}

# clock gating checks of the clk domain
set gates {busy_gate sequence_gate}

foreach corner $::env(CORNERS) {
    foreach gate $gates {
        foreach {check delay} {setup max hold min} {
            set paths [find_timing_paths -to [get_pins $gate/GATE] -path_delay $delay -corner $corner]
            if {[llength $paths] == 0} {
                puts "pantherm gate $gate $check $corner none"
            }
            foreach path $paths {
                puts [format "pantherm gate %s %s %s %.4f" $gate $check $corner [get_property $path slack]]
            }
        }
    }
}

foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -corner $corner -group_path_count 3 -format full_clock_expanded
    foreach gate $gates {
        report_checks -to [get_pins $gate/GATE] -path_delay min_max -corner $corner -format full_clock_expanded
    }
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# Estimates at two activities, with the host inputs held. In a conversion clk
# runs at 20 MHz, the oscillators run at the typical part's periods at 27 C,
# the busy gate is open, and the sequence gate is open for the share of the
# conversion that the wake-up wait takes. In idle both gates are closed and
# both oscillators are stopped low, so their domains are held in reset.
# Register data takes the activity that the tool propagates from the inputs.

# Typical part at 27 C (period record), in ns. The record's conversion time
# leaves out the wake-up wait.
set ptat_period 967.5
set ref_period  1375.0
set count_time  7.937e6
set wake_time   [expr {512 * $clk_period}]
set wake_share  [expr {$wake_time / ($wake_time + $count_time)}]

proc pantherm_power {activity} {
    foreach corner $::env(CORNERS) {
        set total [lindex [sta::design_power [sta::find_scene $corner]] 3]
        puts [format "pantherm power %s %s %.4f" $activity $corner [expr {$total * 1e6}]]
        report_power -scene $corner
    }
}

set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {start test_mode}] -activity 0 -duty 0

# conversion
create_clock -name osc_ptat -period $ptat_period [get_ports osc_ptat]
create_clock -name osc_ref  -period $ref_period  [get_ports osc_ref]
set_clock_groups -asynchronous -group clk -group osc_ptat -group osc_ref
set_propagated_clock [all_clocks]
set_power_activity -pins [get_pins busy_gate/GATE]     -activity 0 -duty 1
set_power_activity -pins [get_pins sequence_gate/GATE] -activity 0 -duty $wake_share
pantherm_power convert

# idle
delete_clock [get_clocks {osc_ptat osc_ref}]
set_power_activity -input_ports [get_ports {osc_ptat osc_ref}] -activity 0 -duty 0
set_power_activity -pins [get_pins {busy_gate/GATE sequence_gate/GATE}] -activity 0 -duty 0
pantherm_power idle
