# Decimator on ihp-sg13g2

FLOW_SOURCES := $(realpath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(realpath $(FLOW_SOURCES)/../rtl/sinc3_decimator.sv)
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Respect the fanout limit of 8 in the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Align tracks to the cell grid and lighten global routing
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Fill without decap, which breaks rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
