# sca_ctrl through the stock OpenROAD flow (ORFS), ihp-sg13g2, 40 MHz; run by flow/run.sh
export DESIGN_NAME = sca_ctrl
export DESIGN_NICKNAME = sca_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SRC := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_SRC)/../rtl/sca_ctrl.sv)
export SDC_FILE = $(FLOW_SRC)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# 25 ns leaves room: map for area
export ABC_AREA = 1

# the flow repairs both corners, not one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 22,000 um2 of cells, of which 177 flip-flops take 8,700; the platform's power ring sits
# in its 17.5 um margin around the core
export CORE_UTILIZATION = 65
export PLACE_DENSITY = 0.80

# the selects face the cell controls (north), the rest south
export IO_CONSTRAINTS = $(FLOW_SRC)/io.tcl

# IHP: the Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# IHP: tracks on the cells' grid (0.48 x, 0.42 y) and a 0.3 layer adjustment
export MAKE_TRACKS = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
