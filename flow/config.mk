# ==============================================================================
# config.mk  ORFS design configuration of sram_ctrl
# ==============================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sram_ctrl
export DESIGN_NICKNAME    = sram_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sram_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sram_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power stripes repeat every 27 um, so the core holds two of each.
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 10 10 70 70
export PLACE_DENSITY      = 0.50

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The clock pin drives the 25 clock pins and both AND gates itself, as in the
# synthesised netlist. Each level of a tree would delay the address, and wl_en
# has to wait for the address.
export PRE_CTS_TCL        = $(FLOW_DIR)/pre_cts.tcl

# Port buffers would add a stage to wl_en and the address alike.
export DONT_BUFFER_PORTS  = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# Repair after the clock step waits for wl_en to be balanced against the
# address, in post_cts.tcl.
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
