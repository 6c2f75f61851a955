# ---------------------------------------------------------------------------
# config.mk  stock flow settings for qpll_ctrl on ihp-sg13g2
# ---------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME        = qpll_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/qpll_ctrl.sdc
export QPLL_SDC           = $(SDC_FILE)

# The default front end stops at the decrement in the Gray decoder.
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(SLOW_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# Clock tree and repair
# Liberty's fanout limit of 8 holds on the tree too, so leaves take at
# most 8 sinks and the root gets buffers along its trunk.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
# Hold is repaired to 0.1 ns because routing takes some of it back.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
# Fillers go in after detailed routing. The decap cells carry Metal1
# inside the row that the router never saw, so only plain fillers are used.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/slack.tcl
