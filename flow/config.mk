# Sequencer in the stock OpenROAD flow

export DESIGN_NAME = alpmix_sequencer
export DESIGN_NICKNAME = alpmix_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ALPMIX_ROOT)/rtl/alpmix_sequencer.sv
export SDC_FILE = $(ALPMIX_ROOT)/flow/alpmix_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time both extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan wide enough for the platform's TopMetal1 straps
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# Keep the clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS = $(ALPMIX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ALPMIX_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
