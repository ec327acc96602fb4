# SAR block on sky130hd

export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = sky130hd

export SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SAR_FLOW_DIR)/../rtl/sar.sv
export SDC_FILE = $(SAR_FLOW_DIR)/sar.sdc

# Time and repair at both ends of 1.7 to 1.9 V and 0 to 70 C: the slow view
# (1.60 V, 100 C) and the fast view (1.95 V, -40 C) lie outside that range.
SAR_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 70 70
export CORE_AREA = 8 8 62 62
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
