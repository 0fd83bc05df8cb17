# Sequencer on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# place a 40 um core inside the supply rings
export DIE_AREA = 0 0 75.36 79.38
export CORE_AREA = 17.76 18.9 57.6 60.48
export PLACE_DENSITY = 0.5

# Keep the pins on the top and bottom edges, because on the left and right
# every rail meets the ring through a stack of vias that a pin's route must pass.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Remake the tracks on the site pitch, because the kit's miss the cell grid, and
# lower global routing's layer capacity to 0.3 of the tracks.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Keep at most 8 sinks on a clock leaf, because Liberty limits fanout to 8 on
# clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# draw the grid on vddd and vss
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = vddd 1.2
export GND_NETS_VOLTAGES = vss 0.0
