# pavpierce_seq on ihp-sg13g2

PAVPIERCE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = pavpierce_seq
export DESIGN_NICKNAME = pavpierce_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PAVPIERCE_FLOW)/../rtl/pavpierce_seq.sv
export SDC_FILE = $(PAVPIERCE_FLOW)/pavpierce_seq.sdc

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of at least 100 um placed 20 um inside the die, far more than the logic needs.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# clock tree
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(PAVPIERCE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PAVPIERCE_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
