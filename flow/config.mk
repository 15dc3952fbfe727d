# ------------------------------------------------------------------
# config.mk   OpenROAD flow settings of pwm_ctrl
# ------------------------------------------------------------------

# The kit's standard cells are 1.2 V parts, so this flow proves the RTL and
# its timing only. The IP itself keeps the sg13_hv gates of the pwm_ctrl
# leaf cell, which run from the 3.3 V supply.

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_CONFIG_DIR)/..)

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------

export DESIGN_NAME     = pwm_ctrl
export DESIGN_NICKNAME = pwm_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pwm_ctrl.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/constraint.sdc

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Core of just over 100 um with 20 um or more to the die edge for the power
# ring, both on the 0.48 by 3.78 um site grid so that neither is snapped.
export DIE_AREA  = 0     0     140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74

export PLACE_DENSITY = 0.3

# ------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Filler cells without decaps go in before detailed routing, where the
# router sees them. The flow's own fill step after routing then finds no gap.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/fill.tcl
