# Sequencer on the stock flow

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_ROOT)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_ROOT)/sequencer.sdc
export SEQUENCER_SDC = $(FLOW_ROOT)/sequencer.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Time both Liberty corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# Build the tree in clusters of eight on buf_8
# Liberty's fanout limit of 8 binds the tree too. buf_8 alone and a long
# buffer distance left the least spread between branches.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 250 -sink_clustering_size 8 -balance_levels -buf_list sg13g2_buf_8

# Repair after the tree against port budgets at the mean clock arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.03

# Keep the long delay cells out of hold repair
# At the slow corner they add about 0.6 ns, more than the input registers'
# setup leaves, so the repair refused every hold fix that it tried with them.
export DONT_USE_CELLS += sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export TNS_END_PERCENT = 100

# Align the tracks with the cells' grid
export MAKE_TRACKS = $(FLOW_ROOT)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl
