FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_SRC)/../rtl/trim_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SRC)/constraint.sdc
export TRIM_SDC = $(SDC_FILE)

# both corners repaired, each against its own liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a few dozen flops: 25 % of a small core
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# liberty's fanout of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the tree's port budgets are set once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SRC)/post_cts.tcl

# tracks on the cells' grid, with more room left per layer
export MAKE_TRACKS = $(FLOW_SRC)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# fillers, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
