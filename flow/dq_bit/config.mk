# ORFS configuration of the bit slice dq_bit, a block of fundq_logic (flow/config.mk)

# The flow clears the top's variables before a block's run, so this file repeats
# every setting that the two levels share.
FUNDQ_BIT_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FUNDQ_RTL_DIR := $(abspath $(FUNDQ_BIT_DIR)/../../rtl)

export PLATFORM        = asap7
export DESIGN_NAME     = dq_bit
export DESIGN_NICKNAME = fundq_logic_dq_bit

export VERILOG_FILES      = $(FUNDQ_RTL_DIR)/fundq_pkg.sv \
                            $(sort $(filter-out $(FUNDQ_RTL_DIR)/fundq_pkg.sv,$(wildcard $(FUNDQ_RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FUNDQ_BIT_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1333

# Synthesis maps to the slow Liberty; repair and reports see both corners. The bench
# writes the bit's timing model one corner at a time, whatever this list holds.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export DIE_AREA  = 0 0 12.96 72
export CORE_AREA = 1.08 1.08 11.88 70.92
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FUNDQ_BIT_DIR)/io.tcl

# Route on M2 to M5 under the top's M6 grid, with the M5 power pins that the top's grid lands on.
export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5

# Timing is repaired once, at the clock tree with placement parasitics, at both
# corners: setup to a margin of 50 ps, because routing's parasitics cost more than
# placement's estimate (about 47 ps on the longest path), and hold to 15 ps.
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN  = 15

# run time
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export SKIP_REPORT_METRICS     = 1
export DETAILED_ROUTE_ARGS     = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
