# =============================================================================
# config.mk   OpenROAD flow settings for the self-test sequencer
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = ridspa_selftest
export DESIGN_NICKNAME = ridspa_selftest
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/ridspa_selftest.sv
export SDC_FILE      = $(FLOW_DIR)/ridspa_selftest.sdc
export SEQUENCER_SDC = $(FLOW_DIR)/ridspa_selftest.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS           = slow fast
export NUM_CORES         = 1
export HOLD_SLACK_MARGIN = 0.05

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# No decap cells among the fillers: placed after routing they are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# Liberty's fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The latency balancer follows the clock into the latch loop of the clock
# gate and grows without bound (24 GB in one run), so it is switched off.
# CTS_ARGS replaces the flow's own list, which is rebuilt here.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay

# Port budgets count from the built tree, so timing is repaired once the SDC
# has been read again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

# The platform's tracks miss the cell grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Supply grid
# -----------------------------------------------------------------------------

export PDN_TCL     = $(FLOW_DIR)/pdn.tcl
export CORE_MARGIN = 6
