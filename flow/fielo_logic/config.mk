# fielo_logic on sky130hd through the stock ORFS flow

FIELO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FIELO_ROOT := $(abspath $(FIELO_FLOW)/../..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fielo_logic
export DESIGN_NICKNAME = fielo_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FIELO_ROOT)/rtl/fielo_wake.sv \
                       $(FIELO_ROOT)/rtl/fielo_count.sv \
                       $(FIELO_ROOT)/rtl/fielo_logic.sv
export SDC_FILE = $(FIELO_FLOW)/constraint.sdc

# Repair at both ends of the process, not only at the typical library
export CORNERS = slow fast
# At 1.6 V the cold library is the slower one (about 0.6 ns less setup slack on the
# counter than at 100 C), and at 1.95 V the cold one is also the faster
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Power is reported at the typical library, outside the flow
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Floorplan
export DIE_AREA = 0 0 112 112
export CORE_AREA = 5.52 5.44 106.26 106.08
export PLACE_DENSITY = 0.45

# Repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
