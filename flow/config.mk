# Spemux sequencer flow

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = spemux_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/spemux_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/spemux_sequencer.sdc

# Slot count, 8 or 16
# The SDC and the timing script read it from the environment too.
export SEQUENCER_SLOTS ?= 8
ifneq ($(SEQUENCER_SLOTS),8)
export VERILOG_TOP_PARAMS = SLOTS $(SEQUENCER_SLOTS)
endif

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 20

# Repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid
# The kit's own tracks miss the grid of the cells' pins. On the grid, with a
# layer adjustment of 0.3, this block routes in about a third of the time.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
