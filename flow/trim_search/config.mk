# ------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of the trim search
# ------------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = trim_search
export DESIGN_NICKNAME    = trim_search
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/trim_search.sdc

# The flow unsets SDC_FILE after synthesis, so the post-tree hook reads this.
export TRIM_SDC           = $(FLOW_DIR)/trim_search.sdc

# The period is taken from the SDC by a pattern that misses a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ==============================================================================
# Corners
# ==============================================================================

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55

# ==============================================================================
# Timing repair
# ==============================================================================

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Port budgets count from the built tree, so repair waits for the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# ==============================================================================
# Legalisation hooks
# ==============================================================================

export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
