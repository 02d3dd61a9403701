# PHY logic on the stock ORFS asap7 flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM    = asap7
export DESIGN_NAME = phy
export DESIGN_NICKNAME = saddle_trit

# Sources: every module of rtl/ is part of phy
export VERILOG_FILES       = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_TOP_PARAMS  = PINS 8
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# Leave adders to ABC: hold repair after the clock tree stops with ODB-1200 on the SN
# pin of the platform's half and full adder cells (OpenROAD issue 10213)
export ADDER_MAP_FILE =

# Synthesis at the slow corner; repair at slow and fast
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Placement runs without timing feedback, and ABC's buffers go before it, to
# shorten the run on this many cells
export GPL_TIMING_DRIVEN  = 0
export REMOVE_ABC_BUFFERS = 1

# Timing repair
# Setup repair is bounded. After the clock tree over 4,000 endpoints fail setup, the
# worst by 2.1 ns (tap_adapt's 32-step sum, the register read mux), and the stock
# repair spent 25 minutes there and over 20 after global routing without gain.
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 0
export SKIP_LAST_GASP         = 1
export TNS_END_PERCENT        = 5
export SKIP_INCREMENTAL_REPAIR = 1
