export DESIGN_NAME = controller
export PLATFORM    = sky130hd

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/controller.sv
export SDC_FILE      = $(FLOW_SOURCES)/controller.sdc

# sign-off corners, repaired together
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timed after routing, one session a corner; at 1.6 V the cold slow corner leaves less setup
# slack than the hot one, so the slow slack is the worse of the two
TIMING_CORNERS = slow slow_cold fast
SLOW_COLD_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

export ABC_AREA = 1

# left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1, which costs 0.5 ns on every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# floorplan
export CORE_UTILIZATION = 65
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

export NUM_CORES = 2
