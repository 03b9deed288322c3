export DESIGN_NAME = adsm_demod
export DESIGN_NICKNAME = adsm_demod
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/adsm_demod.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# slow and fast corners, both repaired
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 7
