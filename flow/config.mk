# ==============================================================================
# config.mk  OpenROAD flow settings of the conversion control
# ==============================================================================

MOBILITYSENSE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_HD_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
SKY130_RCX         := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = mobilitysense_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(MOBILITYSENSE_ROOT)/rtl/mobilitysense_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MOBILITYSENSE_ROOT)/flow/constraint.sdc

# The logic runs at 32.768 kHz, so synthesis maps for area. The target is the
# oscillator period that the SDC assumes.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 2000000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Extraction rules of the measurement, maximum RC at the slow corner and
# minimum at the fast one
export SLOW_RCX_RULES = $(SKY130_RCX).max.calibre
export FAST_RCX_RULES = $(SKY130_RCX).min.calibre

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# Repair after the tree runs in post_cts.tcl, which sources the SDC again so
# that the port delays count from the built tree. SDC_FILE is unset by then.

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export MOBILITYSENSE_SDC      = $(SDC_FILE)
export POST_CTS_TCL           = $(MOBILITYSENSE_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Legalisation
# ------------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL             = $(MOBILITYSENSE_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(MOBILITYSENSE_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(MOBILITYSENSE_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(MOBILITYSENSE_ROOT)/flow/padding.tcl
