flow_dir := $(realpath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/march_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(flow_dir)/tracks.tcl

# The SDC is read again once the tree is built, so that port delays count from the registers'
# mean clock arrival. The flow drops SDC_FILE before that step, hence a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export MARCH_BIST_SDC = $(SDC_FILE)

# The Liberty fanout limit of 8 holds on the clock tree too. With buffers 100 um apart the root
# drove 16 leaf buffers, and 50 um adds the level that keeps it at 4.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing
# An empty FASTROUTE_TCL makes the flow apply ROUTING_LAYER_ADJUSTMENT instead of the platform's
# script, which reduces every layer by only 0.05.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# fillers without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
