# arnica_cal for the ihp-sg13g2 platform

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = arnica_cal
export DESIGN_NICKNAME = arnica_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/arnica_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the pins off the left and right edges, where every row's via stack up to
# the core ring leaves no room to escape a pin on Metal2 or Metal3
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Time both Liberty corners in every step, so that repair sees the slow and the fast one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Cluster at most 8 sinks, because Liberty's fanout limit holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree of buf_8 only, which shortens the path from CLK through the clock
# gate to the trim outputs by about 80 ps at the slow corner
export CTS_BUF_LIST = sg13g2_buf_8

# Build a tree for the gated clock only, and balance no latency across the gate.
# CLK runs through every read, so any buffer on it draws current all the time:
# balancing alone put ten buf_8 delay buffers there, 86 uW at typ. CLK now drives
# the four clock inverters of the ungated registers and the clock gate directly,
# and hold repair on the paths from the ungated registers, which switch only at
# reset, absorbs the skew instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -buf_list $(CTS_BUF_LIST) -clk_nets gclk -no_insertion_delay

# Put the tracks on the cells' grid, which the platform's own tracks miss
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Write each corner's figures in the final session
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
