# sar_logic on sky130hd in the stock flow
FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/sar_logic.sv)
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# timing corners
# The fast corner is the cold one, because at 1.95 V the cells are quicker
# at -40 C than at 100 C, so it sets the hold checks.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
