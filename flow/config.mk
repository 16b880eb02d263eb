export DESIGN_NAME = ctrl_top
export DESIGN_NICKNAME = goulitclock
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# SOURCES, COEFFICIENT PACKAGE FIRST
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/pn_coef_pkg.sv $(filter-out $(RTL_DIR)/pn_coef_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# The kit's Liberty limits fanout to 8, and the tree is held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, which triples detailed-route time.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL
# Decap cells placed as fill break the kit's deck, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
