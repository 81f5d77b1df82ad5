# seq (rtl/seq.sv) through the stock OpenROAD-flow-scripts, platform ihp-sg13g2.
# Called by flow/run.sh, which sets FLOW_DIR (this folder, absolute) and WORK_HOME.
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
# A = 3, B = 4, READY = 24: the parameters as written in the file
export SDC_FILE = $(FLOW_DIR)/seq.sdc
# POST_CTS_TCL sources the SDC again; SDC_FILE is unset by then
export SEQ_SDC  = $(SDC_FILE)

# Timing repair at both corners, with the Liberty of the vdig range (1.08 V, 1.32 V)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 11 flops and about 45 cells (851 um2 placed, with repair buffers): a 60 um square core (the
# platform grid's TopMetal straps need over 53.6 um) inside its 17.5 um ring margin
export CORE_AREA      = 17.5 17.5 77.5 77.5
export DIE_AREA       = 0 0 95 95
export PLACE_DENSITY  = 0.5

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree is built before the ports' delays are final: repair after it, in POST_CTS_TCL
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Tracks on the cells' grid (0.48 x, 0.42 y) and a 0.3 layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
