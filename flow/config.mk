FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_control
export DESIGN_NICKNAME = pll_control
export PLATFORM = sky130hd

# Yosys's own parser stops at the package import in the module headers
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pll_pkg.sv \
	$(filter-out $(PROJECT_DIR)/rtl/pll_pkg.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/pll_control.sdc
export PLL_CONTROL_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# ss at 1.60 V and 100 C and ff at 1.95 V and -40 C lie outside the supply's
# 5 % on both sides, the nearest views that the kit has
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the SDC is read again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export OR_SEED = 7
