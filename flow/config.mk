# Controller on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/controller.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time the slow and fast corners
# These are the kit's slowest and fastest views near the chip's supply, and
# both lie outside 1.7 to 1.9 V and 20 to 50 C. At 1.60 V the cold view is
# slower than the hot one, so it is the slow corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesize for area
# The flow would read the SDC's period in nanoseconds as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 31250
export ABC_AREA = 1

# Size the core
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2

# Repair timing with margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Build the clock tree without dummy loads
# A dummy load only evens out the leaves' skew, which the 31.25 ns period
# does not need, and costs clock power at every edge.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Repair after the tree with port budgets that follow it
# The stock repair after the tree would keep the old port delays, so it is
# skipped and the hook reads the SDC again first. The flow unsets SDC_FILE
# by then, so the hook takes the path from CONTROLLER_SDC.
export CONTROLLER_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Report slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
