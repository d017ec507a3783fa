# ============================================================================
# config.mk : cal_fsm on sky130hd in the stock flow
# ============================================================================
export DESIGN_NAME     = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CAL_FSM_ROOT)/rtl/cal_fsm.sv
export SDC_FILE           = $(CAL_FSM_ROOT)/flow/cal_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's ABC can hang where TERM is unset and TMPDIR is long
export SYNTH_ARGS = -noabc

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.5
