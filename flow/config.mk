# =============================================================================
# config.mk  stock-flow settings of the conversion controller
# =============================================================================
# Read by the flow's Makefile through DESIGN_CONFIG; paths count from here.
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME     = sar_ctrl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE        = $(PROJECT_DIR)/flow/sar_ctrl.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Both supplies lie beyond the converter's corners (1.60 V under 1.7 V, 1.95 V
# over 1.9 V). At the slow end, -40 C gave the routed controller less setup
# slack than 100 C. At the fast end, hot and cold gave hold slacks within
# 20 ps of each other, so the hot one stands, as the converter's fast corner
# is hot (the flow's design note gives the other ends' figures).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan, placement and repair
# -----------------------------------------------------------------------------
# The stock port buffer on sky130hd is a delay cell (clkdlybuf4s15_1), which
# took 0.6 ns of the phases' 3 ns budget, so the ports get plain buffers.
export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60
export BUFFER_PORTS_ARGS     = -buffer_cell sky130_fd_sc_hd__buf_2
export SETUP_SLACK_MARGIN    = 0.2
export HOLD_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT       = 100
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/final_report.tcl
