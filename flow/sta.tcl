# ==============================================================================
# sta.tcl    routed timing figures at both corners
# ==============================================================================

# Runs after the final report, with the extracted parasitics loaded. The
# project's constraints are read again in place of the flow's written copy,
# so the derate is certain to apply.
source $::env(PANTHERM_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Figures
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

foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -corner $corner -group_path_count 3 -format full_clock_expanded
}
