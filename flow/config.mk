# Stock OpenROAD flow settings for the test-bus sequencer
flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)

export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(project_dir)/rtl/seq.sv
export SDC_FILE = $(flow_dir)/seq.sdc
export SEQUENCER_SDC = $(flow_dir)/seq.sdc

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# A smaller core leaves no room for the stock power grid's TopMetal1 straps (PDN-0185 at 41 um).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(flow_dir)/tracks.tcl

# clock tree
# Liberty allows a fanout of 8, and the clock tree is held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# The timing repair after the tree runs in post_cts.tcl, on the constraints read again with the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl
