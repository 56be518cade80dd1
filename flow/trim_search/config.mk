# Trim search on sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/../..)
FLOW_KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design and constraints
export DESIGN_NAME = trim_search
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners from the kit
# The platform gives only the typical Liberty, so both views are named here and the platform stays stock.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FLOW_KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the clock tree
# The port delays count from the mean clock arrival, which exists only once the tree is built.
# The stock repair is skipped, and the hook sources the constraints again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export TRIM_SEARCH_SDC = $(SDC_FILE)

# Slack at each corner after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl
