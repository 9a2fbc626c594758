export DESIGN_NAME = furca_logic
export DESIGN_NICKNAME = furca_logic
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/furca_ctrl.sv $(RTL_DIR)/furca_sinc2.sv $(RTL_DIR)/furca_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing corners
# hot is the fast process at 85 C and above, where the leakage is read.
export CORNERS = slow fast hot
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOT_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
# The flow's own hold slack runs a few ps above the one-corner timing after it, so hold is
# repaired to 0.2 ns.
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
