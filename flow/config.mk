# ==============================================================================
# config.mk   OpenROAD flow settings for porci_conv on IHP SG13G2
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = porci_conv
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/porci_conv.sv $(FLOW_DIR)/../rtl/porci_clock_gate.sv
export SDC_FILE           = $(FLOW_DIR)/porci_conv.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Both corners are repaired in one session, so hold is fixed at the fast
# corner and setup at the slow one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the clock nets too. At a buffer
# distance of 100 um the tree left its middle levels unbuffered and the root
# drove all 16 leaves, so the distance is 50 um. The tree builder picks buf_4
# and buf_8 by default. buf_1 drives leaves of up to 8 flops within the slew
# limit and took 1.0 uW less clock power than buf_2 (flow bench runs).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_BUF_LIST     = sg13g2_buf_1

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED       = 1
export NUM_CORES     = 2
