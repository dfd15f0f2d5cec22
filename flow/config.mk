export PLATFORM    = sky130hd
export DESIGN_NAME = dorq_q_cal

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../rtl/dorq_q_cal.sv)
export SDC_FILE      = $(abspath $(dir $(DESIGN_CONFIG))constraint.sdc)

# ss at 1.60 V and ff at 1.95 V are the nearest kit views outside the 1.71 to 1.89 V supply.
# Both are at -40 C, the cold end of the range: at 1.60 V the ss cells are slower there than at 100 C,
# and the ff hold margin is smallest there.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.05

export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
