# thistle_logic (tm_seq and fast_lock) on ihp-sg13g2 in the stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Design
export DESIGN_NAME   = thistle_logic
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/,tm_seq.sv fast_lock.sv thistle_logic.sv)
export SDC_FILE      = $(FLOW_DIR)/thistle_logic.sdc

# Synthesis aims at clk_div
export ABC_CLOCK_PERIOD_IN_PS = 3000

# Corners
# The flow repairs at slow and fast together, with some hold margin over the one-corner timing after it.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
