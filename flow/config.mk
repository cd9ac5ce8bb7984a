# Channel logic on sky130hd

export DESIGN_NAME     = stim_ctrl
export DESIGN_NICKNAME = stim_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# The d_cosim wrapper stays out: it exists only for ngspice
export VERILOG_FILES = $(RTL_DIR)/reset_sync.sv $(RTL_DIR)/cal_fsm.sv \
	$(RTL_DIR)/phase_seq.sv $(RTL_DIR)/stim_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/stim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30

# Repair at both ends of the kit's range
# The kit's -40 C slow and 100 C fast libraries lie outside the channel's 0 to
# 85 C and are its slowest and fastest at 1.60 V and 1.95 V.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
