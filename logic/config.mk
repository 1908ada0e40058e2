# Sequencer for OpenROAD-flow-scripts

export LOGIC_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc

# repair timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(LOGIC_DIR)/make_tracks.tcl

# clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is read again once the tree is built, so the port delays and the repair see the
# propagated clock. SDC_FILE is unset by then, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl

# Leave the decap cells out of the fill, which then stays clean after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
