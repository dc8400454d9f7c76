# le_ctrl through the stock OpenROAD flow on ihp-sg13g2

# the project root, from this file's place: the flow runs in $(FLOW_HOME)
LUCIDECHO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = le_ctrl
export DESIGN_NICKNAME = le_ctrl

export VERILOG_FILES = $(LUCIDECHO_ROOT)/rtl/le_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LUCIDECHO_ROOT)/flow/le_ctrl.sdc
# SDC_FILE is unset after synthesis; the post-CTS hook reads this one
export LE_CTRL_SDC = $(SDC_FILE)

# repair at both corners, not the typical one alone
export CORNERS = slow fast

# 140 um die, 100.8 x 102.06 um core on the site grid (0.48 x 3.78)
export DIE_AREA = 0 0 140 140
export CORE_AREA = 19.68 18.9 120.48 120.96

# sleep gate and CLK net kept as drawn
export PRE_FLOORPLAN_TCL = $(LUCIDECHO_ROOT)/flow/keep.tcl

# tracks on the cells' grid, routing layers at 0.3
export MAKE_TRACKS = $(LUCIDECHO_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LUCIDECHO_ROOT)/flow/fastroute.tcl

# Liberty fanout limit of 8 holds on the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# CTS_ARGS replaces the flow's own arguments, so the two above enter through it. The trees
# start at the sleep gate's output and the ICG's: from CLK the builder also buffers the gate's
# inner nets early and late and stops on their dont_touch cells (ODB-0370), and from
# clock_awake alone it does not pass the ICG. No dummy loads: the flow's final pictures hung
# on one (GUI-0111).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -clk_nets "clock_awake clock_busy" -dont_use_dummy_load

# timing repair after the tree, with the SDC read again and its clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LUCIDECHO_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# no decaps: fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
