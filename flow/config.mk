# waltz_cal on ihp-sg13g2, from the project's flow/run.sh

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = waltz_cal
export PLATFORM = ihp-sg13g2
export WORK_HOME = $(PROJECT_DIR)/build/flow
export NUM_CORES = 2

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/waltz_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# The flow looks for abc's period in the SDC's text and finds only a variable there.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Timing repair at both corners
# The margins stand in for the 5 % derates of run.sh's timing, which the flow leaves out.
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 180 180
export CORE_AREA = 20.16 22.68 159.84 158.76
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

export OR_SEED = 1
