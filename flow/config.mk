# Self-test counter on the stock ORFS flow for ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = selftest
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/selftest.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
# The flow repairs only the corners it is given, so it gets both, and synthesis maps at the slow one.
export CORNERS = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.65

# Clock tree
# The kit's Liberty limits fanout to 8, and that binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Fill cells only, because decap cells break rule M1.b
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7

# Routing grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
