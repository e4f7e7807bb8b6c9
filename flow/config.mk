export DESIGN_NAME = wincyc_seq
export PLATFORM = ihp-sg13g2

FLOW_INPUTS := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_INPUTS)/../rtl/wincyc_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a second name
export SEQUENCER_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# the flow's repair misses sign-off's hold slack by up to about 25 ps, so it aims 100 ps higher
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# clock tree
# The Liberty fanout limit of 8 binds the clock tree too, so leaves are
# clustered by 8 at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_INPUTS)/post_cts.tcl

# routing
# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_INPUTS)/pre_detail_route.tcl
export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED = 1
