# The routed block (issue 5, part 2): every library cell at least once in a block placed and routed by
# OpenROAD-flow-scripts (platform ihp-sg13g2) with our LEF, Liberty and GDS, then the kit's DRC
# (--no_density) and LVS (deep) on the merged GDS and OpenSTA on the routed netlist.
# The main Makefile includes it before its list of checks, which runs BLOCK_CHECKS. Targets:
#   block            the flow to the final merged GDS (build/block/flow/results/ihp-sg13g2/fsg_block/base/)
#   check-block-flow the flow from scratch, as a check (its time in the table); the checks below run it
#   block-drc        the kit's run_drc.py --no_density on it, verdict from drc_verdict.py
#   block-lvs        the kit's run_lvs.py --run_mode=deep against the routed netlist's CDL (OpenROAD's
#                    write_cdl with the kit's CDL and our cells'), verdict from lvs_verdict.py
#   block-sta        OpenSTA: the kit's Liberty and ours, the routed netlist, SDC and SPEF; worst slack
#   block-test       all of them with their damage cases
# Each check writes its verdict through $(CHECK) under $(RESULTS)/13-block/.
# Recursive calls read the main Makefile, which includes this one.
BLOCK_SUBMAKE = $(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST))

# Threads of the flow and the kit's decks: one, as each takes one job slot of make -j; BLOCK_CPUS
# (e.g. 0-1) pins them for a measurement.
BLOCK_CORES ?= 1
BLOCK_CPUS ?=
BLOCK_TASKSET := $(if $(BLOCK_CPUS),taskset -c $(BLOCK_CPUS))
BLOCK := $(BUILD)/block
BLOCK_TOP := fsg_block
BLOCK_V := $(BLOCK)/$(BLOCK_TOP).v
BLOCK_CELLS := $(BLOCK)/cells.txt
BLOCK_LIBRARY := $(BLOCK)/library.txt
BLOCK_INSTANCES := $(BLOCK)/instances.txt
# Diagnosis only: cells left out of the block (e.g. BLOCK_EXCLUDE="fsg_o21ai_2"), so that the rest
# of the library can be routed and checked; block-cells then fails, as the block no longer holds
# every library cell.
BLOCK_EXCLUDE ?=
BLOCK_SDC := scripts/block/$(BLOCK_TOP).sdc
BLOCK_CONFIG := tests/cases/block/config.mk
BLOCK_WORK := $(CURDIR)/$(BLOCK)/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK_TOP)/base
BLOCK_GDS_FINAL := $(BLOCK_RESULTS)/6_final.gds
BLOCK_CDL := $(BLOCK)/$(BLOCK_TOP).cdl
# Our Liberty: every committed corner (typ always; slow and fast when they exist).
BLOCK_TYP_LIB := $(wildcard $(LIBERTY_DIR)/fitsize_sg13g2_typ_*.lib)
BLOCK_SLOW_LIB := $(wildcard $(LIBERTY_DIR)/fitsize_sg13g2_slow_*.lib)
BLOCK_FAST_LIB := $(wildcard $(LIBERTY_DIR)/fitsize_sg13g2_fast_*.lib)
KIT_CDL := $(KIT)/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
BLOCK_CELL_GDS = $(foreach c,$(sort $(CELLS)),$(CURDIR)/$(CELLS_DIR)/$(c)/$(c).gds)
BLOCK_CELL_CDL = $(foreach c,$(sort $(CELLS)),$(CELLS_DIR)/$(c)/$(c).cdl)
list_cells = $$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))
# The library's cells: as `make test` passes them, else listed by the tool.
BLOCK_LIST = $(or $(strip $(CELLS)),$(list_cells))

# OpenROAD-flow-scripts in its own environment (nothing of this make's command line or jobserver leaks
# into it): $(call orfs,CONFIG,WORK_HOME,ENVIRONMENT); the design's config.mk includes orfs.mk, which
# adds our library where the environment names its views (FSG_VIEWS).
FSG_VIEWS = FSG_LEF=$(CURDIR)/$(LEF_LIB) FSG_TYP_LIB="$(abspath $(BLOCK_TYP_LIB))" \
	FSG_SLOW_LIB="$(abspath $(BLOCK_SLOW_LIB))" FSG_FAST_LIB="$(abspath $(BLOCK_FAST_LIB))" FSG_GDS="$(BLOCK_CELL_GDS)"
orfs = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PDK=ihp-sg13g2 TMPDIR=/tmp FSG_SCRIPTS=$(CURDIR)/scripts/block \
	FSG_KIT_TYP_LIB=$(call kit_liberty_of,tt) FSG_KIT_SLOW_LIB=$(call kit_liberty_of,ss) FSG_KIT_FAST_LIB=$(call kit_liberty_of,ff) $(3) \
	$(BLOCK_TASKSET) $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/$(1) WORK_HOME=$(2) NUM_CORES=$(BLOCK_CORES)
BLOCK_FLOW = $(call orfs,$(BLOCK_CONFIG),$(BLOCK_WORK),$(FSG_VIEWS) BLOCK_VERILOG=$(CURDIR)/$(BLOCK_V) BLOCK_SDC=$(CURDIR)/$(BLOCK_SDC))

.PHONY: block block-flow block-drc block-lvs block-sta block-cells block-test block-clean FORCE
block: tool $(KIT_FUNCTIONS) ## place and route the block of every library cell (ORFS) to its final GDS
	@$(BLOCK_SUBMAKE) -j$(BLOCK_CORES) block-inputs CELLS="$(BLOCK_LIST)"
	@$(BLOCK_SUBMAKE) block-flow CELLS="$(BLOCK_LIST)"

# The flow as a check, from scratch: its own Makefile does not see a changed LEF or GDS of ours.
BLOCK_SDC_DAMAGES := period-up period-down input-up input-down derate limit corner
BLOCK_CHECKS = check-block-flow block-cells block-drc block-lvs block-sta block-sdc block-damage-lvs-swap \
        block-damage-sta-no-liberty block-damage-sta-unresolved block-damage-cells-missing block-damage-instance-changed \
        block-sdc-inside $(addprefix block-damage-sdc-,$(BLOCK_SDC_DAMAGES))
.PHONY: check-block-flow
check-block-flow:
	@rm -rf $(BLOCK_WORK)
	@$(CHECK) 13-block flow -- $(BLOCK_SUBMAKE) block-inputs block-flow CELLS="$(BLOCK_LIST)"
$(filter-out check-block-flow,$(BLOCK_CHECKS)): check-block-flow

.PHONY: block-inputs
block-inputs: $(LEF_LIB) $$(foreach c,$$(CELLS),$(CELLS_DIR)/$$(c)/$$(c).gds $(CELLS_DIR)/$$(c)/$$(c).cdl)

# The netlist is written again when the exclusion list changes (its value is kept beside it).
$(BLOCK)/exclude.txt: FORCE
	@mkdir -p $(BLOCK)
	@echo "$(strip $(BLOCK_EXCLUDE))" | cmp -s - $@ || echo "$(strip $(BLOCK_EXCLUDE))" > $@

$(BLOCK_V) $(BLOCK_CELLS) $(BLOCK_LIBRARY) $(BLOCK_INSTANCES) &: $(LEF_LIB) scripts/block/gen_block.py $(BLOCK)/exclude.txt
	@python3 scripts/block/gen_block.py --lef $(LEF_LIB) --top $(BLOCK_TOP) --out $(BLOCK_V) \
	  --cells-out $(BLOCK_CELLS) --library-out $(BLOCK_LIBRARY) --instances-out $(BLOCK_INSTANCES) \
	  --exclude "$$(cat $(BLOCK)/exclude.txt)"

# The flow runs while any input is newer than the final GDS (its own Makefile then decides what to
# redo); the seconds go to build/block/flow.seconds.
block-flow: $(BLOCK_V) $(BLOCK_CELLS) $(BLOCK_LIBRARY) $(BLOCK_INSTANCES)
	@test -n "$(BLOCK_TYP_LIB)" || { echo "BLK-0020: no typical Liberty in $(LIBERTY_DIR)/"; false; }
	@start=$$(date +%s.%N); \
	$(BLOCK_FLOW) > $(BLOCK)/flow.log 2>&1 || { tail -n 30 $(BLOCK)/flow.log; echo "BLK-0021: the flow failed, see $(BLOCK)/flow.log"; exit 1; }; \
	echo "$$(date +%s.%N) - $$start" | bc > $(BLOCK)/flow.seconds; \
	printf 'block    flow to %s: %.0f s\n' $(BLOCK_GDS_FINAL) $$(cat $(BLOCK)/flow.seconds)

block-clean: ## remove the block's flow results
	rm -rf $(BLOCK)

# The routed netlist's CDL: write_cdl over the final database (it reads the masters' pin order from
# the kit's CDL and ours but writes the top subcircuit alone), followed by the masters' subcircuits, as
# the flow's own `make lvs` does (6_final_concat.cdl).
$(BLOCK_CDL): check-block-flow $$(BLOCK_CELL_CDL) scripts/block/write_cdl.tcl
	@ODB=$(BLOCK_RESULTS)/6_final.odb MASTERS="$(KIT_CDL) $(BLOCK_CELL_CDL)" OUT=$(BLOCK)/top.cdl \
	  openroad -no_init -no_splash -exit scripts/block/write_cdl.tcl > $(BLOCK)/write_cdl.log 2>&1 || \
	  { cat $(BLOCK)/write_cdl.log; false; }
	@cat $(BLOCK)/top.cdl $(KIT_CDL) $(BLOCK_CELL_CDL) > $@

# The kit's DRC on the merged GDS, every rule but density (never --disable_extra_rules); verdict from
# the report database.
block-drc: ## the kit's DRC (--no_density) of the block's final GDS
	@rm -rf $(BLOCK)/drc
	@$(CHECK) 13-block drc -- bash -c '$(BLOCK_TASKSET) $(KLAYOUT_PY) $(DRC) --path=$(BLOCK_GDS_FINAL) --topcell=$(BLOCK_TOP) \
	  --run_dir=$(BLOCK)/drc --no_density --mp=$(BLOCK_CORES) --density_thr=$(BLOCK_CORES) > /dev/null; \
	  $(KLAYOUT_PY) scripts/klayout/drc_verdict.py $(BLOCK)/drc'

# The kit's LVS (deep: the hierarchy of cells kept) of the merged GDS against the routed netlist.
block-lvs: $(BLOCK_CDL) ## the kit's LVS (deep) of the block's final GDS against its routed netlist
	@rm -rf $(BLOCK)/lvs
	@$(CHECK) 13-block lvs -- bash -c '$(BLOCK_TASKSET) $(KLAYOUT_PY) $(LVS) --layout=$(BLOCK_GDS_FINAL) --netlist=$(BLOCK_CDL) \
	  --topcell=$(BLOCK_TOP) --run_dir=$(BLOCK)/lvs --run_mode=deep > /dev/null; \
	  $(KLAYOUT_PY) scripts/klayout/lvs_verdict.py $(BLOCK)/lvs'

# OpenSTA: the kit's typical Liberty and ours, the routed netlist, its SDC and SPEF.
block-sta: ## OpenSTA timing of the routed block with our Liberty (fails on an unresolved cell)
	@$(CHECK) 13-block sta -- env KIT_LIB=$(KIT_LIB) FSG_LIBS="$(BLOCK_TYP_LIB)" NETLIST=$(BLOCK_RESULTS)/6_final.v \
	  SDC=$(BLOCK_RESULTS)/6_final.sdc SPEF=$(wildcard $(BLOCK_RESULTS)/6_final.spef) CELLS=$(BLOCK_CELLS) INSTANCES=$(BLOCK_INSTANCES) TOP=$(BLOCK_TOP) \
	  sta -no_init -no_splash -exit scripts/block/sta.tcl

# The block is timed as its spec says (tests/cases/block/spec.json): the final SDC's clock, I/O delays,
# derates and limits, and the report stage's Liberty and RC rules.
BLOCK_SPEC := tests/cases/block/spec.json
BLOCK_REPORT_LOG = $(BLOCK_WORK)/logs/ihp-sg13g2/$(BLOCK_TOP)/base/6_report.log
block_sdc_check = scripts/block/sdc_check.py $(BLOCK_SPEC) $(1)/6_final.sdc $(BLOCK_RESULTS)/6_final.v $(2)
.PHONY: block-sdc block-sdc-inside $(addprefix block-damage-sdc-,$(BLOCK_SDC_DAMAGES))
block-sdc: ## the block's final SDC, derates, limits and corner/RC pair against its spec
	@$(CHECK) 13-block sdc -- $(call block_sdc_check,$(BLOCK_RESULTS),$(BLOCK_REPORT_LOG))

# The period and an input delay moved 0.04 ps, inside the tolerance, must pass.
block-sdc-inside:
	@scripts/block/damage_sdc.py $(BLOCK_RESULTS)/6_final.sdc $(BLOCK_REPORT_LOG) $(BLOCK)/damage-sdc/inside inside
	@$(CHECK) 13-block sdc-inside -- $(call block_sdc_check,$(BLOCK)/damage-sdc/inside,$(BLOCK)/damage-sdc/inside/6_report.log)

# Damage: each just past the spec (scripts/block/damage_sdc.py), with the message it must give.
BLK_SDC_ID_period-up := BLK-0040
BLK_SDC_ID_period-down := BLK-0040
BLK_SDC_ID_input-up := BLK-0041
BLK_SDC_ID_input-down := BLK-0041
BLK_SDC_ID_derate := BLK-0042
BLK_SDC_ID_limit := BLK-0043
BLK_SDC_ID_corner := BLK-0044
$(addprefix block-damage-sdc-,$(BLOCK_SDC_DAMAGES)): block-damage-sdc-%:
	@scripts/block/damage_sdc.py $(BLOCK_RESULTS)/6_final.sdc $(BLOCK_REPORT_LOG) $(BLOCK)/damage-sdc/$* $*
	@$(CHECK) --expect-fail $(BLK_SDC_ID_$*) 13-block damage-sdc-$* -- \
	  $(call block_sdc_check,$(BLOCK)/damage-sdc/$*,$(BLOCK)/damage-sdc/$*/6_report.log)

# Every library cell of the LEF stands in the routed netlist, and every generated instance of ours
# keeps its cell (the flow neither removed nor resized one).
block-cells: ## every library cell is in the routed block
	@$(CHECK) 13-block every-cell -- env KIT_LIB=$(KIT_LIB) FSG_LIBS="$(BLOCK_TYP_LIB)" NETLIST=$(BLOCK_RESULTS)/6_final.v \
	  CELLS=$(BLOCK_LIBRARY) INSTANCES=$(BLOCK_INSTANCES) TOP=$(BLOCK_TOP) sta -no_init -no_splash -exit scripts/block/sta.tcl

# Damage: the block's checks must catch these.
# - the routed netlist's CDL with the first two input nets of our first instance swapped (LVS);
# - OpenSTA without our Liberty;
# - OpenSTA with our Liberty in which one cell is renamed (its instance unresolved, a black box);
# - OpenSTA asked for a library cell the block does not hold (a name added to the cell list);
# - an instance of ours listed with another cell than the routed netlist's (as if resized).
.PHONY: block-damage-lvs-swap block-damage-sta-no-liberty block-damage-sta-unresolved block-damage-cells-missing \
        block-damage-instance-changed
block-damage-lvs-swap: $(BLOCK_CDL)
	@rm -rf $(BLOCK)/damage-lvs && mkdir -p $(BLOCK)/damage-lvs
	@awk '!done && /^Xu_c/ { t = $$3; $$3 = $$4; $$4 = t; done = 1 } { print }' $(BLOCK_CDL) > $(BLOCK)/damage-lvs/swapped.cdl
	@$(CHECK) --expect-fail LVS-0002 13-block damage-lvs-swap -- bash -c '$(BLOCK_TASKSET) $(KLAYOUT_PY) $(LVS) \
	  --layout=$(BLOCK_GDS_FINAL) --netlist=$(BLOCK)/damage-lvs/swapped.cdl --topcell=$(BLOCK_TOP) \
	  --run_dir=$(BLOCK)/damage-lvs/run --run_mode=deep > /dev/null; $(KLAYOUT_PY) scripts/klayout/lvs_verdict.py $(BLOCK)/damage-lvs/run'

block-damage-sta-no-liberty:
	@$(CHECK) --expect-fail BLK-0011 13-block damage-sta-no-liberty -- env KIT_LIB=$(KIT_LIB) FSG_LIBS="" \
	  NETLIST=$(BLOCK_RESULTS)/6_final.v SDC=$(BLOCK_RESULTS)/6_final.sdc CELLS=$(BLOCK_CELLS) TOP=$(BLOCK_TOP) \
	  sta -no_init -no_splash -exit scripts/block/sta.tcl

block-damage-sta-unresolved:
	@mkdir -p $(BLOCK)/damage-sta
	@sed '0,/cell (fsg_[a-z0-9_]*)/s//cell (fsg_renamed_1)/' $(firstword $(BLOCK_TYP_LIB)) > $(BLOCK)/damage-sta/renamed.lib
	@$(CHECK) --expect-fail BLK-0013 13-block damage-sta-unresolved -- env KIT_LIB=$(KIT_LIB) FSG_LIBS=$(BLOCK)/damage-sta/renamed.lib \
	  NETLIST=$(BLOCK_RESULTS)/6_final.v SDC=$(BLOCK_RESULTS)/6_final.sdc CELLS=$(BLOCK_CELLS) TOP=$(BLOCK_TOP) \
	  sta -no_init -no_splash -exit scripts/block/sta.tcl

block-damage-cells-missing:
	@mkdir -p $(BLOCK)/damage-cells && { cat $(BLOCK_CELLS); echo fsg_not_placed_1; } > $(BLOCK)/damage-cells/cells.txt
	@$(CHECK) --expect-fail BLK-0015 13-block damage-cells-missing -- env KIT_LIB=$(KIT_LIB) FSG_LIBS="$(BLOCK_TYP_LIB)" \
	  NETLIST=$(BLOCK_RESULTS)/6_final.v CELLS=$(BLOCK)/damage-cells/cells.txt TOP=$(BLOCK_TOP) \
	  sta -no_init -no_splash -exit scripts/block/sta.tcl

block-damage-instance-changed:
	@mkdir -p $(BLOCK)/damage-cells && sed '1s/_[0-9]*$$/_9/' $(BLOCK_INSTANCES) > $(BLOCK)/damage-cells/instances.txt
	@$(CHECK) --expect-fail BLK-0017 13-block damage-instance-changed -- env KIT_LIB=$(KIT_LIB) FSG_LIBS="$(BLOCK_TYP_LIB)" \
	  NETLIST=$(BLOCK_RESULTS)/6_final.v CELLS=$(BLOCK_CELLS) INSTANCES=$(BLOCK)/damage-cells/instances.txt TOP=$(BLOCK_TOP) \
	  sta -no_init -no_splash -exit scripts/block/sta.tcl

block-test: ## the block from scratch, its checks and damage cases
	@$(BLOCK_SUBMAKE) -k $(BLOCK_CHECKS) CELLS="$(BLOCK_LIST)"
