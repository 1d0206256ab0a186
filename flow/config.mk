flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = trim_reg
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/trim_reg.sv)
export SDC_FILE = $(flow_dir)/trim_reg.sdc

# slow and fast libraries, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock grid's TopMetal straps need more core width than utilisation
# gives 12 cells, so the die is fixed.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.6
# The platform's tracks miss the cells' 0.48 by 0.42 um grid.
export MAKE_TRACKS = $(flow_dir)/tracks.tcl

# clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export OR_SEED = 7
# No decap cells, and fill goes in before detailed routing, so the router
# works around it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(flow_dir)/fill.tcl
export USE_FILL = 1

# worst slack of each corner
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl
