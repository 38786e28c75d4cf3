# DWA logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dwa
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dwa.sv
export SDC_FILE = $(FLOW_DIR)/dwa.sdc
export SYNTH_HDL_FRONTEND = slang
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

# Corners
# At 1.6 V the cold slow Liberty is about 25% slower than the hot one on this logic, so it
# stands for the slow corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# The comparators drive the code and the DAC drivers take the selects directly, and a port
# buffer would add about 0.1 ns to the select path.
export DONT_BUFFER_PORTS = 1

# Repair
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2
