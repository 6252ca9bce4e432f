# ---------------------------------------------------------------------------
# config.mk  --  OpenROAD flow settings of the loop logic
# ---------------------------------------------------------------------------

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)

# Design
export DESIGN_NAME     = cisvel_loop
export DESIGN_NICKNAME = cisvel_loop
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES          = $(PROJECT_DIR)/rtl/cisvel_loop.sv
export SDC_FILE               = $(FLOW_CONFIG_DIR)/cisvel_loop.sdc
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_CANONICALIZE_TCL = $(FLOW_CONFIG_DIR)/clock_gate.tcl
export SYNTH_BLACKBOXES       = cisvel_clock_gate

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Clock tree
# The Liberty fanout limit of 8 holds for the tree too, at the leaves and
# at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
# The platform's tracks miss the cells' grid, which slows routing.
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
