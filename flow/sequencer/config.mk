# Sequencer on ihp-sg13g2

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(realpath $(DESIGN_DIR)/../../rtl/sequencer.sv)
export SDC_FILE = $(realpath $(DESIGN_DIR)/sequencer.sdc)
export SYNTH_HDL_FRONTEND = slang

# time both Liberty corners, slow 1.08 V 125 C and fast 1.32 V -40 C
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# small die: seven flip-flops and a dozen gates, with room for the supply ring in the margin
export DIE_AREA = 0 0 70 70
export CORE_AREA = 17.5 17.5 52.5 52.5
export PLACE_DENSITY = 0.6
export PDN_TCL = $(DESIGN_DIR)/pdn.tcl

# keep clock tree leaves within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# put the tracks on the cells' grid and leave the router more room
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fill with filler cells alone, because decap fill placed after detailed routing is not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
