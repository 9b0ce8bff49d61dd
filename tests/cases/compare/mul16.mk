# OpenROAD-flow-scripts configuration of the second comparison design, built four times by
# `make compare` as cmp_alu.mk's.
export DESIGN_NAME = mul16
export DESIGN_NICKNAME = mul16
include $(FSG_SCRIPTS)/orfs.mk

COMPARE_CASE := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(COMPARE_CASE)mul16.v
export SDC_FILE = $(COMPARE_CASE)mul16.sdc

# One floorplan for every build, so that the area a build takes is its only difference: the kit's cells
# as the speed script synthesizes them (about 24,700 um2, 2,150 cells) fill 43 % of the core, as
# cmp_alu's (40 %) do of its core, which leaves PLACE_DENSITY 0.60 (cmp_alu's, the platform's is 0.65)
# room above them for the flow's buffers and resizing in every build (the core of 210 um first tried
# held the speed builds at 56 to 60 % after clock tree synthesis, at the density itself); the 25 um
# margin holds the power ring.
export DIE_AREA = 0 0 290 290
export CORE_AREA = 25 25 265 265
export PLACE_DENSITY = 0.60
