# tm_seq on ihp-sg13g2 in the stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Design
export DESIGN_NAME = tm_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/tm_seq.sv
export SDC_FILE = $(FLOW_DIR)/tm_seq.sdc

# Corners
# Repair at slow and fast together, with some hold margin for the one-corner sign-off.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# Fillers go in after detailed routing, so the list holds no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
