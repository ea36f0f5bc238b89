HARKO_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
HARKO_ROOT := $(patsubst %/,%,$(dir $(HARKO_FLOW)))

export DESIGN_NAME = harko_cal
export DESIGN_NICKNAME = harko_cal
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(HARKO_ROOT)/rtl/harko_cal.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HARKO_FLOW)/constraint.sdc
export HARKO_SDC = $(HARKO_FLOW)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(HARKO_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, which holds for the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HARKO_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTE
export FASTROUTE_TCL = $(HARKO_FLOW)/fastroute.tcl
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# FINISH
export USE_FILL = 1
# fill cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
