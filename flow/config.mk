export FLOW_SOURCE := $(realpath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(realpath $(FLOW_SOURCE)/..)

export DESIGN_NAME = ec_logic
export DESIGN_NICKNAME = ec_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ec_logic.sv \
                       $(PROJECT_ROOT)/rtl/ec_ctrl.sv \
                       $(PROJECT_ROOT)/rtl/ec_counter.sv
export SYNTH_HDL_FRONTEND = slang

# without -noabc the event counter's incrementer maps to a ripple chain of half
# adders, 0.5 ns over the comp period at the slow corner after synthesis
export SYNTH_ARGS = -noabc

export SDC_FILE = $(FLOW_SOURCE)/ec_logic.sdc

# timing corners, bracketing 1.62-1.98 V and 0-85 C
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export OR_SEED = 1
