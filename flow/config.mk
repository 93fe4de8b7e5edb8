FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = oveq_ctrl
export DESIGN_NICKNAME = oveq_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_INPUTS)/../sv/oveq_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc

# slow and fast liberty, as timed at sign-off
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export CORE_MARGIN = 4

# timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# port delays count from the mean clock arrival, so the SDC is read again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_INPUTS)/post_cts.tcl
export CTRL_SDC_FILE = $(SDC_FILE)

# tie cell spacing before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_INPUTS)/padding.tcl
export PRE_CTS_TCL = $(FLOW_INPUTS)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_INPUTS)/padding.tcl

export OR_SEED = 1
