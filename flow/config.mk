project_root := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
sky130hd_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(project_root)/rtl/trim_search.sv
export SDC_FILE = $(project_root)/flow/constraint.sdc

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repair stops near the margin and routing takes a little back, so aim above 0.2 ns
export HOLD_SLACK_MARGIN = 0.25

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

export NUM_CORES = 2

export POST_FINAL_REPORT_TCL = $(project_root)/flow/corner_slack.tcl
