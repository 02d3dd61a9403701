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
# Routing resources do not bind here: at 45 % the ring logic's global routes took at
# most 26 % of any layer's tracks and overflowed nowhere, so the core keeps that size. The density is the padded cells' own, which global placement measured at
# 0.64; a lower target is raised to it anyway.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65

# A site of padding beside every cell: pin access before global routing took 328 s
# without it and 8 s with it on the first logic
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Buffer the inputs only. An output buffer behind tx_q's launch flop, ASAP7's slow
# set-reset flop, cost 56 ps of the 183 ps that tx_ser2's window leaves the launch,
# and left tx_q 8 ps short at slow; the flop now drives its port directly.
export BUFFER_PORTS_ARGS = -inputs

# Global routing capacity, set in its own script because the platform's script
# overrides ROUTING_LAYER_ADJUSTMENT
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Detailed routing
# The ring logic's route reached no violations in five iterations (4,949, 349, 152, 3,
# then 0). The first two took 18 of its 21 minutes. A route that still fails after ten
# will not close within the bench's minutes, so it stops there and the violations row
# fails, rather than running on to the default of 64.
export DETAILED_ROUTE_END_ITERATION = 10

# Reports that no row reads: the per-stage metrics, and the final report's IR drop
# analysis, which runs only where the supply voltages are given
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Placement runs without timing feedback, and ABC's buffers go before it, to
# shorten the run on this many cells
export GPL_TIMING_DRIVEN  = 0
export REMOVE_ABC_BUFFERS = 1

# Timing repair
# The tree's own repair is skipped and done in POST_CTS_TCL instead, after the SDC is
# read again with the tree built. ORFS unsets SDC_FILE by then, so the path goes
# under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export FLOW_SDC_PATH          = $(FLOW_DIR)/constraint.sdc
# The RTL is pipelined to meet the core period, so repair only trims what placement
# and the tree add; its last gasp is skipped to keep the run short. Both margins
# cover the step from placement parasitics to routed ones.
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20
export SKIP_LAST_GASP         = 1
export SKIP_INCREMENTAL_REPAIR = 1
