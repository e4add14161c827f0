# Sequencer for the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Design
export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# Clock tree
# The kit's Liberty limits every net to a fanout of 8, the tree's own nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
# The platform's tracks miss the cells' grid, so they are redrawn at the cell pitch.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# Decap cells are kept out of the fill, as 'signoff help closing' advises for this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
