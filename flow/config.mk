# ORFS configuration of fundq_logic on asap7, the top of a hierarchical build

FUNDQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FUNDQ_RTL_DIR  := $(abspath $(FUNDQ_FLOW_DIR)/../rtl)

export PLATFORM    = asap7
export DESIGN_NAME = fundq_logic

# The flow names a block's folders after the top's nickname, which it sets only after
# reading this file.
export DESIGN_NICKNAME = fundq_logic

# The bit slice is hardened first (flow/dq_bit/config.mk) and placed 16 times.
export BLOCKS = dq_bit

# The package first, then every other module, read by Yosys's built-in read_slang;
# dq_bit is a black box here, taken from its timing model.
export VERILOG_FILES      = $(FUNDQ_RTL_DIR)/fundq_pkg.sv \
                            $(sort $(filter-out $(FUNDQ_RTL_DIR)/fundq_pkg.sv,$(wildcard $(FUNDQ_RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FUNDQ_FLOW_DIR)/constraint.sdc

# The SDC sets its periods through variables, which the flow's own reading of the SDC misses.
export ABC_CLOCK_PERIOD_IN_PS = 1333

# Synthesis maps to the slow Liberty. The platform adds the blocks' models to no
# corner, so both lists name them here.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(ADDITIONAL_FAST_LIBS)

# floorplan: the bits in one row near the bottom edge, the control above them
export DIE_AREA            = 0 0 226.8 97.74
export CORE_AREA           = 2.52 2.43 224.28 95.31
export MACRO_PLACEMENT_TCL = $(FUNDQ_FLOW_DIR)/macro_placement.tcl
export MACRO_PLACE_HALO    = 1 1
export MACRO_ROWS_HALO_X   = 1
export MACRO_ROWS_HALO_Y   = 2
export IO_CONSTRAINTS      = $(FUNDQ_FLOW_DIR)/io.tcl
export PLACE_DENSITY       = 0.60

# Leave the ports unbuffered: half of them connect a pad straight to a bit's flop, and
# their buffers crowded the gaps between the bits (DPL-0036).
export DONT_BUFFER_PORTS = 1

# M6 stripes onto the bits' M5 grid; the top routes over the bits on M6 and M7.
export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl
export MAX_ROUTING_LAYER = M7

# Timing is repaired once, at the clock tree with placement parasitics, at both
# corners: setup to a margin of 50 ps, because routing's parasitics cost more than
# placement's estimate (about 47 ps on the bit's longest path), and hold to 15 ps.
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN  = 15

# Run time. The floorplan only drops synthesis's buffers, placement is not
# timing-driven, and nothing is repaired after global routing, so the pin access that
# global routing finds still holds for every cell and the detailed router takes it
# (-no_pin_access) instead of finding it again.
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export SKIP_REPORT_METRICS     = 1
export DETAILED_ROUTE_ARGS     = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
