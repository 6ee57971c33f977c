export DESIGN_NAME = dac_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/dac_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow clears SDC_FILE before clock tree synthesis, so the post-CTS hook reads this name.
export DAC_CTRL_SDC = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 100 ps, which covers the step from placement estimates to the routed extraction.
export HOLD_SLACK_MARGIN = 0.1

# REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
