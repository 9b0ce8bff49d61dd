# OpenROAD-flow-scripts configuration of the first comparison design, built four times by `make compare`:
# with the kit's cells only and with our library added (scripts/block/orfs.mk adds it when FSG_LEF is
# set), each with the flow's speed and area scripts (ABC_AREA, from scripts/block/compare.mk). Yosys
# synthesizes it from RTL, so ABC chooses among the cells each build offers.
export DESIGN_NAME = cmp_alu
export DESIGN_NICKNAME = cmp_alu
include $(FSG_SCRIPTS)/orfs.mk

COMPARE_CASE := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(COMPARE_CASE)cmp_alu.v
export SDC_FILE = $(COMPARE_CASE)cmp_alu.sdc

# The same floorplan for both builds (the platform's power ring wants a core of 100 um or more).
export DIE_AREA = 0 0 200 200
export CORE_AREA = 25 25 175 175
export PLACE_DENSITY = 0.60
