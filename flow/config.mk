export DESIGN_NAME = tia_sequencer
export DESIGN_NICKNAME = tia_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/rtl/tia_sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the flow repairs both corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and fill without decap cells
export MAKE_TRACKS = $(FLOW_SOURCE)/flow/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
