FLERM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = flerm_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLERM_FLOW)/../rtl/flerm_sar.sv
export SDC_FILE = $(FLERM_FLOW)/flerm_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' pin grid
export MAKE_TRACKS = $(FLERM_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FLERM_FLOW)/fastroute.tcl

# decap cells carry Metal1 inside them and the fill goes in after the route, so plain filler only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
