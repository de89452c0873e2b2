# ----------------------------------------------------------------------------
# config.mk   ORFS design configuration of ctrl
# ----------------------------------------------------------------------------

export DESIGN_NAME        = ctrl
export DESIGN_NICKNAME    = ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE           = $(CTRL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.5

# ---- floorplan ---------------------------------------------------------------
# Two met4 and two met5 straps of the stock grid need about 30 um of core in
# each direction, which is far more than the few cells take.
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5.52 5.44 44.62 43.52
export PLACE_DENSITY      = 0.30
