# DESIGN
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

# The RTL is taken as it stands at run time, every file of rtl/.
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc

# CORNERS
# Synthesis maps at the slow corner; the flow's default on asap7 is the fast one.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45
# A free site beside each cell in detailed placement leaves the pin access analysis of
# global and detailed routing far fewer abutting pairs to work through: about 14 CPU seconds
# instead of 45 in each.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 20
# The port delays follow the built tree, so timing is repaired after the SDC is read again.
# SDC_FILE is unset by then, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export PLL_CTRL_SDC           = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ROUTING
# The router is clean after three to six iterations here. A layout that is still not clean
# after 20 leaves its violations to the bench rather than running on to the stock 64.
export DETAILED_ROUTE_END_ITERATION = 20

# FINAL REPORT
# No row reads the IR drop analysis, so the final report leaves it out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
