# ==============================================================================
# config.mk   stock OpenROAD flow settings for mt_search
# ==============================================================================

export DESIGN_NAME     = mt_search
export DESIGN_NICKNAME = mt_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/mt_search.sv
export SDC_FILE      = $(FLOW_DIR)/mt_search.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 18

# ------------------------------------------------------------------------------
# Corners, clock tree, routing
# ------------------------------------------------------------------------------
# Both Liberty corners are repaired. The cell fanout limit of 8 binds the
# tree too, hence the small clusters.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break the rules once routed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
