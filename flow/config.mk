# ============================================================================
# config.mk             OpenROAD flow settings for dhp_logic
# ============================================================================

# DHP_ROOT is the project's root, set by flow/run_flow.sh
export DESIGN_NAME     = dhp_logic
export DESIGN_NICKNAME = dhp_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DHP_ROOT)/rtl/dhp_settle_pkg.sv \
                       $(DHP_ROOT)/rtl/dhp_seq.sv \
                       $(DHP_ROOT)/rtl/dhp_decision.sv \
                       $(DHP_ROOT)/rtl/dhp_logic.sv
export SDC_FILE      = $(DHP_ROOT)/flow/dhp_logic.sdc

# Yosys' own reader lacks the casts and int parameters of the RTL
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.50

# Timing corners
# The slow library is the sign-off's default for sky130hd. The colder
# ss_n40C_1v60 is slower at this supply and does not close at 500 MHz.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Repair after the clock tree with the SDC read again (flow/post_cts.tcl).
# SDC_FILE is unset by then, so the path goes under a name of its own.
export DHP_SDC_FILE           = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DHP_ROOT)/flow/post_cts.tcl
