LOGIC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_HOME)/rtl/*.sv))
export SDC_FILE = $(LOGIC_HOME)/flow/pll_logic.sdc

# SDC_FILE is gone by the clock tree step, so the constraints travel under a name of their own
export LOGIC_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The loop filter's path from the TDC inputs to the fine word is about 3 ns over the period at the
# slow corner, so setup repair is held to the worst endpoints to keep the run short.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(LOGIC_HOME)/flow/make_tracks.tcl

# Liberty limits every pin to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree is done in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_HOME)/flow/post_cts.tcl

# routing
export FASTROUTE_TCL = $(LOGIC_HOME)/flow/fastroute.tcl

# Decap cells are left out of the fill because they break DRC next to routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
