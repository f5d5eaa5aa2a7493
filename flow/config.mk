# March C- controller, stock ORFS flow on sky130hd

BIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = march_controller
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(BIST_FLOW_DIR)/../rtl/march_controller.sv)
export SDC_FILE      = $(BIST_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC's target in ps. The stock flow would take the SDC's -period, a variable in ns here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

export CORE_UTILIZATION = 40

# Repair at both Liberty corners, not only the typical one
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired on estimated parasitics, so we ask 0.1 ns beyond zero.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets follow the built tree, so the SDC is read again after CTS and timing is
# repaired there (post_cts.tcl). SDC_FILE is unset by that stage, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_FLOW_DIR)/post_cts.tcl
export BIST_SDC_FILE = $(SDC_FILE)
