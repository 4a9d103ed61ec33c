# neuron_logic (test sequencer and trim register) on sky130hd through the stock flow

export DESIGN_NAME     = neuron_logic
export DESIGN_NICKNAME = neuron_logic
export PLATFORM        = sky130hd

export PROJECT_FLOW    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT    := $(abspath $(PROJECT_FLOW)/..)

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/test_sequencer.sv \
                         $(PROJECT_ROOT)/rtl/trim_register.sv \
                         $(PROJECT_ROOT)/rtl/neuron_logic.sv
export SDC_FILE        = $(PROJECT_FLOW)/constraint.sdc

export CORE_UTILIZATION = 30

# Slow and fast corners, as sign-off times them
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair after the tree
# The stock repair runs before the SDC's port budgets can see the built tree,
# so it is skipped and run again from post_cts.tcl, which re-reads the SDC.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_FLOW)/post_cts.tcl
export FLOW_SDC               = $(SDC_FILE)
