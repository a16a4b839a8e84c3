# Controller flow configuration

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog through slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both corners
# Hold is repaired to 50 ps, so the one-corner timing after extraction
# still meets zero.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Put the tracks on the cell grid
# The platform's tracks miss the 0.48 um site and 3.78 um row, so the run
# script writes its own into the work folder. FASTROUTE_TCL is left empty,
# so that the floorplan applies the layer adjustment below.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree
# Liberty limits every net to a fanout of 8, the clock tree included, so 56
# registers need two levels. The largest buffer keeps them short enough for
# the launch budget of the plates.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_16

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
