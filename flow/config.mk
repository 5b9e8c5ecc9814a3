export DESIGN_NAME = polrail_tm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/polrail_tm.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# 1.2 V core library: slow 1.08 V 125 C, fast 1.32 V -40 C, typical for synthesis
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# the power ring and its straps set the size, not the seven flops
export DIE_AREA = 0 0 125 125
export CORE_AREA = 17.5 17.5 107.5 107.5
export PLACE_DENSITY = 0.60

# the platform's tracks miss the cell grid; flow.tcl writes these two beside this file
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
