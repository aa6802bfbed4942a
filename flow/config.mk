# ==============================================================================
# config.mk    OpenROAD flow settings of pantherm_ctrl
# ==============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = pantherm_ctrl
export DESIGN_NICKNAME = pantherm_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/pantherm_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/pantherm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid, which slows routing threefold.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Timing is repaired after the tree in post_cts.tcl, with the constraints read
# again, so the stock repair step is skipped.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export PANTHERM_SDC           = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------

# Decap cells leave violations in fill. Plain fillers are placed ahead of
# detailed routing, where they route clean.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL  = $(FLOW_DIR)/fill.tcl

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/sta.tcl
