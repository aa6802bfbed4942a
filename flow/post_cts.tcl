# ==============================================================================
# post_cts.tcl    timing repair once the clock tree is built
# ==============================================================================

# SDC_FILE is no longer set at this step, so the constraints come from a
# variable of the project's own. Reading them again makes the clocks ideal,
# so they are propagated once more before the repair.
set ::clock_tree_built 1
source $::env(PANTHERM_SDC)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
