# ============================================================================
# config.mk    ORFS settings of the sequencer on sky130hd
# ============================================================================

export DESIGN_NAME        = wb_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(WB_ROOT)/rtl/wb_seq.sv
export SDC_FILE           = $(WB_ROOT)/flow/wb_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs both corners at once. Sign-off times each one alone.

LIBERTY_HOME              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The core holds two straps of the stock grid on met4 and on met5.

export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.45
