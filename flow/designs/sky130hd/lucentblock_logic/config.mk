# lucentblock_logic on sky130hd

LOGIC_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_PROJECT_DIR := $(abspath $(LOGIC_DESIGN_DIR)/../../../..)
LOGIC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lucentblock_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(LOGIC_PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_DESIGN_DIR)/constraint.sdc

# Repair at both corners, with hold margin left for the derate of the routed timing
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# A sparse core with two free sites beside every cell. Without the padding the router
# needed five passes and a slow single-threaded one for the last few shorts on met1.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# The tree is built from the clock gate's output. Buffers ahead of the gate would run
# while asleep and cost more than the whole sleep budget of the logic.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk
export POST_CTS_TCL = $(LOGIC_DESIGN_DIR)/gate_by_clock_pin.tcl
