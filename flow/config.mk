# dac_logic on sky130hd
export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
export DESIGN_NAME = dac_logic
export DESIGN_NICKNAME = dac_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export LOGIC_SDC = $(SDC_FILE)

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

# Ports and clock
# The flip-flops drive a and b and take da and db without port buffers, which would cost 0.2 to
# 0.3 ns of the 0.95 ns output budget at the slow corner.
export DONT_BUFFER_PORTS = 1
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/pre_cts.tcl

# Derate in every repair
export PRE_FLOORPLAN_TCL = $(PROJECT_DIR)/flow/reload_sdc.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/reload_sdc.tcl
