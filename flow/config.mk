# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==============================================================================
# Design
# ==============================================================================
export DESIGN_NAME        = zebsi_sequencer
export DESIGN_NICKNAME    = zebsi_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/zebsi_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ==============================================================================
# Corners
# ==============================================================================
# No view sits at 1.62 V and 125 C or at 1.98 V and -40 C, so the nearest
# ones are taken
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2

# ==============================================================================
# Floorplan and placement
# ==============================================================================
export CORE_UTILIZATION   = 35
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55
