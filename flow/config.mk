# pll_ctrl through the stock asap7 flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM     = asap7
export DESIGN_NAME  = pll_ctrl

# package first, then the modules
export VERILOG_FILES      = $(RTL_DIR)/pll_ctrl_pkg.sv $(filter-out $(RTL_DIR)/pll_ctrl_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# the SDC again after the tree, since SDC_FILE is unset by then
export PLL_CTRL_SDC = $(SDC_FILE)

# synthesis at the slow corner, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
