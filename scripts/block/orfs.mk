# Settings the designs built by OpenROAD-flow-scripts share (tests/cases/block, tests/cases/compare),
# from the environment that scripts/block/block.mk sets, so that their config.mk holds no machine path.
export PLATFORM = ihp-sg13g2

# The kit's own Liberty (FSG_KIT_*_LIB, under $PDK_ROOT), which our cells are characterized against,
# not the platform's copy of an older revision (0.1.3 where the kit's is 0.1.4).
export TYP_LIB_FILES = $(FSG_KIT_TYP_LIB) $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(FSG_KIT_SLOW_LIB) $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(FSG_KIT_FAST_LIB) $(ADDITIONAL_FAST_LIBS)

# Our library when given (FSG_LEF ...): LEF, Liberty at every corner that exists, the cells' GDS.
ifneq ($(FSG_LEF),)
export ADDITIONAL_LEFS = $(FSG_LEF)
export ADDITIONAL_TYP_LIBS = $(FSG_TYP_LIB)
ifneq ($(FSG_SLOW_LIB),)
export ADDITIONAL_SLOW_LIBS = $(FSG_SLOW_LIB)
endif
ifneq ($(FSG_FAST_LIB),)
export ADDITIONAL_FAST_LIBS = $(FSG_FAST_LIB)
endif
export ADDITIONAL_GDS = $(FSG_GDS)
endif

# Fill cells only: the kit's decaps break rule M1.b beside other cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
