# Encoder flow settings

export DESIGN_NAME = encoder
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/encoder.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The stock power grid finds no room for its TopMetal1 straps in a smaller
# core (PDN-0185 at 30 % utilization), so the utilization stays at 25 %.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Tracks on the cell grid
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers
# Decap cells are left out because the flow places fill after detailed
# routing, where they can break the kit's rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
