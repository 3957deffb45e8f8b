# ============================================================================
# config.mk                    calibration logic on the stock sky130hd flow
# ============================================================================

export DESIGN_NAME     = rs_cal
export DESIGN_NICKNAME = rs_cal
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(DESIGN_DIR)/../rtl/rs_cal.sv
export SDC_FILE        = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners of the 1.7 to 1.9 V, -40 to 85 C range
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5
