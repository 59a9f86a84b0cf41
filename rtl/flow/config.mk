flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = gavsa_bist
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(flow_dir)/../gavsa_bist.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(flow_dir)/constraint.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL    = $(flow_dir)/fastroute.tcl

# clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
