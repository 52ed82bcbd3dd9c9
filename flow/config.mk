# ============================================================================
# config.mk  as_logic through the stock flow on sky130hd
# ============================================================================
# ALARMSENSE_ROOT is set by tools/flow.py to the project's root.

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = as_logic
export DESIGN_NICKNAME    = as_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ALARMSENSE_ROOT)/rtl/as_logic.sv
export SDC_FILE           = $(ALARMSENSE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- timing corners ----------------------------------------------------------
KIT_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2

# ---- floorplan and placement -------------------------------------------------
export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 10 10 80 80
export PLACE_DENSITY      = 0.4

# ---- hold repair -------------------------------------------------------------
export PRE_CTS_TCL          = $(ALARMSENSE_ROOT)/flow/hold_buffers.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ALARMSENSE_ROOT)/flow/hold_buffers.tcl
