# Sequencer on sky130hd, for OpenROAD-flow-scripts

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)
SKY130HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd
export NUM_CORES       = 2

# Design
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The 10 um ring keeps the pins on met2 and met3 clear of the power straps'
# via stacks at the core edge, which the router could not space with a 1 um
# margin.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 10 10 90 90
export PLACE_DENSITY = 0.60

# Corners
# Synthesis maps at the typical corner. From the floorplan on, every repair
# sees the slow and the fast Liberty together, so hold is fixed where it binds.
# At 1.60 V the cells are slower at -40 C than at 100 C, so the cold library is
# the slow corner.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
