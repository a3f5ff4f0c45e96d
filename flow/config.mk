export DESIGN_NAME = margin_sequencer
export DESIGN_NICKNAME = margin_sequencer
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_SOURCE)../rtl/margin_sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The stock tracks miss the cells' grid, which slows detailed routing several times.
export MAKE_TRACKS = $(FLOW_SOURCE)tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)fastroute.tcl

# Decap cells placed as fill break the rules, so fill with plain filler only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
