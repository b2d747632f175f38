# ==============================================================================
# config.mk   Sequencer design configuration for ORFS on ihp-sg13g2
# ==============================================================================

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME          = eggmar_seq
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(abspath $(FLOW_DESIGN_DIR)/../../rtl/eggmar_seq.sv)
export SDC_FILE             = $(FLOW_DESIGN_DIR)/constraint.sdc

export NUM_CORES            = 2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named. Hold is repaired
# to 0.1 ns to cover the step from estimated to extracted parasitics.
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN    = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The core starts on the site grid (0.48 by 3.78) so that the tracks line up
# with the cell pins. The stock grid needs about 54 um of core each way for
# its TopMetal stripes, and the margin holds its rings.
export DIE_AREA             = 0 0 96.96 94.5
export CORE_AREA            = 18.24 18.9 78.72 75.6
export PLACE_DENSITY        = 0.5

export MAKE_TRACKS          = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL        = $(FLOW_DESIGN_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty limits fanout to 8, on the clock tree too, so the leaves are
# clustered by 8 and the root is buffered.
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

# Decap cells are left out of the fill, and the fill is placed ahead of
# detailed routing, so the router sees every Metal1 shape.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/fill.tcl
