# ------------------------------------------------------------------------------
# config.mk     ORFS settings for gadvin_test
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = gadvin_test
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/gadvin_test.sv
export SDC_FILE           = $(FLOW_DIR)gadvin_test.sdc
export SYNTH_HDL_FRONTEND = slang

# ==============================================================================
# Corners
# ==============================================================================

# The kit's own Liberty, not the platform's older copy, so the flow and the
# slack figures use the same views.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# ==============================================================================
# Clock tree
# ==============================================================================

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ==============================================================================
# Routing
# ==============================================================================

export FASTROUTE_TCL        = $(FLOW_DIR)fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl

# Decap cells are left out. Fill is placed before detailed routing, so the
# router's count covers it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ==============================================================================
# Machine
# ==============================================================================

export NUM_CORES = 1
