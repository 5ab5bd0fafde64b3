# Controller on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc
export SYNTH_ARGS = -noabc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The core stays 4 um inside the die edge. With the default 1 um, the router
# could not clear met3 spacing between the edge pins and the VSS grid.
export CORE_UTILIZATION = 55
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.70

# Repair
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
