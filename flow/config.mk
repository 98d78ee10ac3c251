# annex_tile_ctrl on asap7

FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM         = asap7
export DESIGN_NAME      = annex_tile_ctrl
export DESIGN_NICKNAME  = annex_tile_ctrl
export VERILOG_FILES    = $(FLOW_DIR)/../rtl/annex_tile_ctrl.sv
export SDC_FILE         = $(FLOW_DIR)/constraint.sdc

# Yosys's own reader stops at the RTL's size casts (10'(...)), so slang reads it.
export SYNTH_HDL_FRONTEND = slang

# Synthesis and repair may pick LVT cells, which the slow corner needs at 2000 ps.
export ASAP7_USE_VT = RVT LVT

# The kit's adder cells (FAx1, HAxp5) come in one weak size that no repair can change, and mapped
# to them the adder chains missed the slow corner by 1 ns after synthesis. ABC maps them instead.
export ADDER_MAP_FILE =

# corners
# Synthesis maps to the slow library, and every repair step sees both corners.
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# A site of space beside each cell shortens pin access and detailed routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair after the clock tree, with a cap on its passes in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
