# ==============================================================================
# config.mk   ORFS configuration of kudova_ctrl
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kudova_ctrl
export PLATFORM    = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/kudova_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The stock flow times and repairs one corner unless both are named here.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The kit's Liberty allows a fanout of 8, on clock nets too. The buffer
# distance is short for a core this small, or the root drives every leaf
# buffer itself.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

# Tracks on the cells' grid of 0.48 by 0.42 um, which the platform's miss
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The fill is placed after detailed routing, which never sees it, so it holds
# no decap cells. Their Metal1 reaches into the row, where routes may run.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
