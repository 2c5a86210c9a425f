# ORFS design configuration of alstherm_ctrl on sky130hd. run_flow.py copies it, the RTL, the SDC and the
# post-CTS script into the run folder, so every path below points there.
RUN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = alstherm_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RUN_DIR)/alstherm_ctrl.sv
export SDC_FILE = $(RUN_DIR)/alstherm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast Liberty around the product's 1.62 to 1.98 V and 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the clock tree, so timing is repaired once the tree is built and the SDC
# read again (POST_CTS_TCL). The flow unsets SDC_FILE by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RUN_DIR)/post_cts.tcl
export ALSTHERM_SDC = $(RUN_DIR)/alstherm_ctrl.sdc

export CORE_UTILIZATION = 20
export NUM_CORES = 1
