FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_controller.sdc
export CONTROLLER_SDC = $(SDC_FILE)

# CORNERS
# The flow repairs the slow and the fast corner together.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# At the platform's density of 0.65 the cells around the load clock gate took the
# router 55 s to clear, against 36 s at 0.5.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too, so clusters hold 8 sinks
# at most. The tree builder stops at the inverter ahead of the SAR register's
# clock gate and would leave its 22 flops on one net, so the gated nets are
# named as roots. Naming them also stops it from finding load_clock by itself.
# Dummy loads are left out because their open outputs sit below Liberty's
# minimum load of 1 fF.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -clk_nets {clk sar_clock load_clock} -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export OR_SEED = 1

# The metrics reports cost about 40 s of CPU in placement and leave the layout
# unchanged. run.sh reads the timing itself, one corner at a time.
export SKIP_REPORT_METRICS = 1
