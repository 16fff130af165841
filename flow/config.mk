# Channel control logic on sky130hd

OLEPAD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = channel_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(OLEPAD_FLOW)/../rtl/channel_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(OLEPAD_FLOW)/channel_control.sdc

# A sparse core, because at 30 % the detailed router needed 27 passes to clear two met2
# spacing violations beside the pins
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5

# Repair and time at both Liberty corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Worst slack of each corner, written by the final report
export POST_FINAL_REPORT_TCL = $(OLEPAD_FLOW)/corners.tcl
