FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ascilo_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/ascilo_control.sdc

# repair at both ends of the kit's range
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement, spread out so that the detailed router converges sooner
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# eight sinks at 100 MHz need no more than a buf_4, and the buf_16 that the tree builder
# picks by itself nearly triples the tree's power
export CTS_BUF_LIST = sg13g2_buf_4

# timing repair once the tree is built, against its own latencies
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ASCILO_SDC_FILE = $(SDC_FILE)

# routing; six router iterations bound the run, and violations left after them fail the bench
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 6

# the kit's decoupling cells take the gaps first, the fill cells what is left; the loop bench
# puts the placed decaps on the IP's supply
export FILL_CELLS = sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1

# the bench reads none of the flow's metrics reports or images
export SKIP_REPORT_METRICS = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
