# Trim search on sky130hd through the stock flow
export DESIGN_NAME = search
export DESIGN_NICKNAME = search
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEARCH_ROOT)/rtl/search.sv
export SDC_FILE = $(SEARCH_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# both ends of the supply and temperature range, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
