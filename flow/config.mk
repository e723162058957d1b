export DESIGN_NAME = band_search
export PLATFORM = ihp-sg13g2

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/band_search.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# synthesis
# the counter is mapped on its own, so that its increment shares no gates with
# the edge sum, which would load the count registers on the 1.25 ns fdiv paths
export SYNTH_KEEP_MODULES = band_search_counter
export ABC_CLOCK_PERIOD_IN_PS = 1250

# corners
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# repair
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# the counters' setup slack at slow moves by about 10 ps with the
# placement density (0.055, 0.060 and 0.068 ns at 0.6, 0.65 and 0.7)
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# pins on the top and bottom edges only, because at the sides they meet the via
# stacks from the row rails to the ring, and Metal3 spacing to those took the
# router minutes to clear
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree, fanout 8 at most
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decaps in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
