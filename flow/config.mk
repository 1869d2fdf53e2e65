export DESIGN_NAME     = yelring_ctrl
export DESIGN_NICKNAME = yelring_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export VERILOG_FILES = $(filter-out %_cosim.sv,$(wildcard $(RTL_DIR)/yelring_*.sv))
export SYNTH_HDL_FRONTEND = slang

# the stock flow forgets SDC_FILE after synthesis, so the hooks read it by a name of their own
export SDC_FILE     = $(FLOW_DIR)/yelring_ctrl.sdc
export YELRING_SDC  = $(FLOW_DIR)/yelring_ctrl.sdc

# slow and fast library corners, both repaired
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/final_timing.tcl

# tie-cell padding and the derates, again before each legalisation and repair
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

export NUM_CORES ?= 2

# full and half adders: slow at the slow corner, and the router's pin access on them costs minutes
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__ha_*

# global routing has already found the pins' access points and kept them in the database
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
