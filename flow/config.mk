# ------------------------------------------------------------------------------
# config.mk    Stock flow settings of the calibration logic
# ------------------------------------------------------------------------------

CAL_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
CAL_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ------------------------------------------------------------------
export DESIGN_NAME        = misfit_cal
export DESIGN_NICKNAME    = misfit_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CAL_FLOW_DIR)/../rtl/misfit_cal.sv
export SDC_FILE           = $(CAL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Timing corners ----------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- Floorplan ---------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_MARGIN        = 2

# ---- Tie cell padding --------------------------------------------------------
# conb_1 breaks npc.2 beside some cells, so it is padded by one site on either
# side before each legalisation. run.sh writes the hook into the work folder.
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(WORK_HOME)/conb_padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(WORK_HOME)/conb_padding.tcl
export PRE_CTS_TCL                      = $(WORK_HOME)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(WORK_HOME)/conb_padding.tcl
