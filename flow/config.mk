export DESIGN_NAME = controller
export PLATFORM = sky130hd

CONTROLLER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export CONTROLLER_SDC = $(CONTROLLER_FLOW)/controller.sdc

export VERILOG_FILES = $(CONTROLLER_FLOW)/../rtl/controller.sv
export SDC_FILE = $(CONTROLLER_SDC)
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# timing corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The flow's own repair after the tree is skipped and redone in the hook, which sources
# the SDC again so that the port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_FLOW)/post_cts.tcl

export NUM_CORES ?= 2
