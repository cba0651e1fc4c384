# ----------------------------------------------------------------------------
# config.mk  sequencer for the ihp-sg13g2 flow
# ----------------------------------------------------------------------------
SEQUENCER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_ROOT     := $(abspath $(SEQUENCER_FLOW_DIR)/../..)

# Design
export DESIGN_NAME           = sequencer
export PLATFORM              = ihp-sg13g2
export VERILOG_FILES         = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE              = $(SEQUENCER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND    = slang

# Corners
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION      = 35
export PLACE_DENSITY         = 0.60

# Clock tree
# The Liberty fanout limit of 8 binds the tree too. The buffer distance
# splits the root's load over a second level.
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 50

# Timing repair
export HOLD_SLACK_MARGIN     = 0.1

# Routing
export MAKE_TRACKS           = $(SEQUENCER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL         = $(SEQUENCER_FLOW_DIR)/fastroute.tcl

# Reports
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW_DIR)/corner_slack.tcl
