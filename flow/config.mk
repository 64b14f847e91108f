# ORFS design configuration of fundq_logic on asap7, read by fundq/flow.py.
# Paths count from this file's folder, so the flow runs from any clone.

FUNDQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FUNDQ_RTL_DIR  := $(abspath $(FUNDQ_FLOW_DIR)/../rtl)

export PLATFORM    = asap7
export DESIGN_NAME = fundq_logic

# The package first, then every other module, read by Yosys's built-in read_slang.
export VERILOG_FILES      = $(FUNDQ_RTL_DIR)/fundq_pkg.sv \
                            $(sort $(filter-out $(FUNDQ_RTL_DIR)/fundq_pkg.sv,$(wildcard $(FUNDQ_RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FUNDQ_FLOW_DIR)/constraint.sdc

# Synthesis maps to the slow Liberty; repair and reports see both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Timing is repaired once, at the clock tree with placement parasitics: setup to a
# margin of 20 ps, hold to 15 ps, at both corners.
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 15

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Run time (40,000 cells; see doc/notes/flow.md). The floorplan only drops synthesis's
# buffers, placement is not timing-driven, and nothing is repaired after global
# routing, so the pin access that global routing finds still holds for every cell and
# the detailed router takes it (-no_pin_access) instead of finding it again. The
# stages' own metric reports are skipped; flow/corner_sta.tcl reports the routed
# layout at each corner.
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export SKIP_REPORT_METRICS     = 1
export DETAILED_ROUTE_ARGS     = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# The SDC sets its periods through variables, which the flow's own reading of the SDC misses.
export ABC_CLOCK_PERIOD_IN_PS = 1333
