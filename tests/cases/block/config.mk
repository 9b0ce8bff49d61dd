# OpenROAD-flow-scripts configuration of the routed test block (every library cell at least once).
# Paths come from scripts/block/block.mk through the environment (BLOCK_*, FSG_*), so that this file
# holds no machine path: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=tests/cases/block/config.mk ...
export DESIGN_NAME = fsg_block
export DESIGN_NICKNAME = fsg_block
include $(FSG_SCRIPTS)/orfs.mk

# A mapped netlist, not RTL: SYNTH_NETLIST_FILES skips Yosys (synth_preamble.tcl copies it to
# 1_2_yosys.v as it is), so no cell is removed or remapped.
export VERILOG_FILES = $(BLOCK_VERILOG)
export SYNTH_NETLIST_FILES = $(BLOCK_VERILOG)
export SDC_FILE = $(BLOCK_SDC)

# Our instances are dont_touch before any resizing (floorplan's repair_timing comes later).
export PRE_FLOORPLAN_TCL = $(FSG_SCRIPTS)/dont_touch.tcl

# The platform's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.60
