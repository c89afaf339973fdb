# SAR logic in the stock flow

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HOYSAR_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(HOYSAR_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at the slow and fast corners of the 1.71 to 1.89 V, -40 to 85 C range
# Each Liberty lies outside the range on its own side. At 1.60 V the cold slow
# cells are slower than the hot ones in this block, and flow/slack.tcl times both.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
