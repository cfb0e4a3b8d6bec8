# trim_controller on sky130hd, read by the stock flow's Makefile
ifndef PROJECT_ROOT
export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_controller
export DESIGN_NICKNAME = trim_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_controller.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair both corners, so hold is fixed where it is shortest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
# Left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1, which adds 0.4 to
# 0.55 ns at the slow corner to every port path.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CORE_UTILIZATION = 25
# The pins sit on met3 at the die's edge; a wider margin keeps the grid's via stacks off them.
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
