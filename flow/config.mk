export DESIGN_NAME     = thrquad_regs
export DESIGN_NICKNAME = thrquad_regs
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE      = $(PROJECT_DIR)/flow/regs.sdc

# repair against both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# small die
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
