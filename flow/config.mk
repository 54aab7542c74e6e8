# mr_ctrl on sky130hd through OpenROAD-flow-scripts

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mr_ctrl
export DESIGN_NICKNAME = mr_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/mr_ctrl.sv
# Yosys's own parser stops at the size casts (4'(k)) in the RTL.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/mr_ctrl.sdc

# Liberty nearest the slow and fast ends of 1.62 to 1.98 V and -40 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
# With the default 1 um margin the met3 ports sat within spacing of the
# grid's via stacks at the core edge, and detailed routing needed 25
# iterations to clear them.
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Timing repair after the tree runs in post_cts.tcl, once the port budgets
# have been set again against the built tree. SDC_FILE is gone by then, so
# the hook gets the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export MR_CTRL_SDC = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
