# Sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

SEQUENCER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SEQUENCER_FLOW := $(SEQUENCER_ROOT)/flow
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The ss view at 1.60 V and 100 C and the ff view at 1.95 V and -40 C lie outside the analog
# corners (1.71 to 1.89 V, -20 to 85 C) on both sides.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree, with port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/corners.tcl

# Padding at every legalisation
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_FLOW)/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW)/padding.tcl

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# Router seed
export OR_SEED = 7
