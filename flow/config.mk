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

# Hold is repaired to this margin (ps) at both corners, after global routing.
export HOLD_SLACK_MARGIN = 15

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Run time (45,000 cells; see doc/notes/flow.md). Timing is repaired once, after
# global routing, with the routes' parasitics: the floorplan only drops synthesis's
# buffers, placement is not timing-driven, and the clock tree step repairs nothing.
# The stages' own metric reports are skipped; flow/corner_sta.tcl reports the routed
# layout at each corner.
export REMOVE_ABC_BUFFERS     = 1
export GPL_TIMING_DRIVEN      = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP         = 1
export SKIP_REPORT_METRICS    = 1

# The SDC sets its periods through variables, which the flow's own reading of the SDC misses.
export ABC_CLOCK_PERIOD_IN_PS = 1333
