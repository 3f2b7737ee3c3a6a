# Cancellation logic through the stock flow, from scripts/logic_flow.py
export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cancel
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cancel.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/cancel.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 also binds the clock tree, so the leaf
# clusters hold at most 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid. These follow the cell pitch.
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Filler cells without the platform's decap cells, as signoff's closing notes
# advise for IHP. Metal fill helps the density windows, but the global density
# rules are for a whole chip and still fail on a block this small.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
