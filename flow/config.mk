PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = thermo_ctrl
export DESIGN_NICKNAME = thermo_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/thermo_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# The flow takes the period for abc from a literal in the SDC, and ours is an
# expression, so the 10 us period is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 170 170
export CORE_AREA = 10 10 160 160

# REPAIR AND ROUTING
export HOLD_SLACK_MARGIN = 0.05
export OR_SEED = 7

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/reports.tcl
