# Encoder in the stock flow, sky130hd

ENCODER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HD_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export PLATFORM = sky130hd

# Yosys's own reader stops at the function's return, so read through slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ENCODER_FLOW)/../rtl/encoder.sv
export SDC_FILE = $(ENCODER_FLOW)/constraint.sdc

# The power straps need a core of about 30 um on a side
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Repair at both corners that are signed off
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
