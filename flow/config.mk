# ============================================================================
# config.mk   OpenROAD flow settings of wv_seq on sky130hd
# ============================================================================

export DESIGN_NAME     = wv_seq
export DESIGN_NICKNAME = wv_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(WV_ROOT)/rtl/wv_seq.sv
export SDC_FILE        = $(WV_ROOT)/flow/wv_seq.sdc

# Timing corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is sized for two straps of each power grid layer, not for the
# cells, which fill about a quarter of it.
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 5.52 5.44 54.74 54.4
export PLACE_DENSITY   = 0.5
