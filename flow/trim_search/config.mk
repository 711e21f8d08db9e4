# ------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of the trim search
# ------------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)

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

# scripts/run_trim_flow.sh names the Liberty of each corner, so that the
# flow repairs and the final timing reads exactly the same files.
ifeq ($(TRIM_SLOW_LIB)$(TRIM_FAST_LIB),)
$(error TRIM_SLOW_LIB and TRIM_FAST_LIB are unset; run scripts/run_trim_flow.sh)
endif

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(TRIM_SLOW_LIB)
export FAST_LIB_FILES     = $(TRIM_FAST_LIB)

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
