# OpenROAD-flow-scripts configuration of the routed test block (every library cell at least once).
# Paths come from scripts/block/block.mk through the environment (BLOCK_*), so that this file holds
# no machine path: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=tests/cases/block/config.mk ...
export DESIGN_NAME = fsg_block
export DESIGN_NICKNAME = fsg_block
export PLATFORM = ihp-sg13g2

# A mapped netlist, not RTL: SYNTH_NETLIST_FILES skips Yosys (synth_preamble.tcl copies it to
# 1_2_yosys.v as it is), so no cell is removed or remapped.
export VERILOG_FILES = $(BLOCK_VERILOG)
export SYNTH_NETLIST_FILES = $(BLOCK_VERILOG)
export SDC_FILE = $(BLOCK_SDC)

# Our library: LEF, Liberty (every corner that exists) and the cells' GDS.
export ADDITIONAL_LEFS = $(BLOCK_LEF)
export ADDITIONAL_TYP_LIBS = $(BLOCK_TYP_LIB)
ifneq ($(BLOCK_SLOW_LIB),)
export ADDITIONAL_SLOW_LIBS = $(BLOCK_SLOW_LIB)
endif
ifneq ($(BLOCK_FAST_LIB),)
export ADDITIONAL_FAST_LIBS = $(BLOCK_FAST_LIB)
endif
export ADDITIONAL_GDS = $(BLOCK_GDS)

# Our instances are dont_touch before any resizing (floorplan's repair_timing comes later).
export PRE_FLOORPLAN_TCL = $(BLOCK_SCRIPTS)/dont_touch.tcl

# Fill cells only: the kit's decaps break rule M1.b beside other cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.60
