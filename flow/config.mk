# The sequencer (rtl/seq.sv, module seq) through the stock OpenROAD-flow-scripts on ihp-sg13g2.
# flow/run calls the flow's Makefile with this file as DESIGN_CONFIG and WORK_HOME in build/flow.

FLOW_DESIGN := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN)/..)

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

# SystemVerilog (enums, size casts) through the slang front end
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN)/seq.sdc
# the SDC again after the clock tree, under a name of our own: SDC_FILE is unset by then
export SEQ_SDC = $(FLOW_DESIGN)/seq.sdc

# the slow and the fast corner in one session, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired 0.1 ns past zero, so the routed wires' extra delay spread leaves it positive
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 1,370 cells after synthesis: a loosely filled core
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# clock tree: the kit's fanout limit of 8 binds the leaves, and the root needs a buffer distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# In power-down only the free-running clock toggles, so it gets no tree: the port drives the
# clock gate and the three power-down flops, and CTS builds the gated clock's tree alone
# (-clk_nets gclk), from buf_1 and buf_2, with no delay buffers to match the two latencies and no
# dummy loads. The hold paths from the power-down flops into the gated registers are repaired on
# their data side instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list {sg13g2_buf_1 sg13g2_buf_2} -no_insertion_delay -dont_use_dummy_load \
  -clk_nets gclk
# timing repaired after the tree in our own hook, with the SDC sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN)/post_cts.tcl

# routing tracks on the cells' grid, and the global router's layer adjustment
export MAKE_TRACKS = $(FLOW_DESIGN)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN)/fastroute.tcl

# filler cells without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN)/pre_route_fill.tcl

# one thread
export NUM_CORES = 1
