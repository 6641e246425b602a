export DESIGN_NAME = veecal_logic
export DESIGN_NICKNAME = veecal_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(VEECAL_ROOT)/rtl/veecal_logic.sv
export SDC_FILE = $(VEECAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Both lie outside the macro's 1.71 to 1.89 V and -20 to 85 C, on the safe side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
