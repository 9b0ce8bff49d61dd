# The routed block: every library cell at least once in a block placed and routed by
# OpenROAD-flow-scripts (platform ihp-sg13g2) with our LEF, Liberty and GDS, then the kit's DRC
# (--no_density) and LVS (deep) on the merged GDS and OpenSTA on the routed netlist.
# The main Makefile includes it before its list of checks, which runs BLOCK_CHECKS. Targets:
#   block            the flow to the final merged GDS (build/block/flow/results/ihp-sg13g2/fsg_block/base/)
#   check-block-flow the flow from scratch, as a check (its time in the table); the checks below run it
#   block-drc        the kit's run_drc.py --no_density on it, verdict from drc_verdict.py
#   block-lvs        the kit's run_lvs.py --run_mode=deep against the routed netlist's CDL (OpenROAD's
#                    write_cdl with the kit's CDL and our cells'), verdict from lvs_verdict.py
#   block-sta        OpenSTA: the kit's Liberty and ours, the routed netlist, SDC and SPEF; worst slack
#   block-sdc        the final SDC and the report stage's corner against the spec
#   block-cells      every library cell and every generated instance of ours in the routed netlist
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
# Our Liberty: every committed corner (LIB_CORNERS: typ, slow, fast), each required (block-liberty).
BLOCK_TYP_LIB := $(call liberty_of,tt)
BLOCK_SLOW_LIB := $(call liberty_of,ss)
BLOCK_FAST_LIB := $(call liberty_of,ff)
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

.PHONY: block block-flow block-liberty block-drc block-lvs block-sta block-cells block-test block-clean FORCE
block: tool $(KIT_FUNCTIONS) ## place and route the block of every library cell (ORFS) to its final GDS
	@$(BLOCK_SUBMAKE) -j$(BLOCK_CORES) block-inputs CELLS="$(BLOCK_LIST)"
	@$(BLOCK_SUBMAKE) block-flow CELLS="$(BLOCK_LIST)"

# The checks of the block and their damage cases (below, each with what it plants or removes).
BLOCK_SDC_DAMAGES := period-up period-down input-up input-down output-up output-down derate limit corner unparsed
BLOCK_SLACK_CASES := setup-inside setup-past hold-inside hold-past
BLOCK_CHECKS = check-block-flow block-cells block-drc block-lvs block-sta block-sdc \
        $(addprefix block-sta-slack-,$(BLOCK_SLACK_CASES)) block-damage-sta-slack-missing \
        block-damage-liberty-missing block-damage-gen-lef-missing block-damage-gen-lef-truncated \
        block-drc-clip-inside block-damage-drc-m1-spacing block-damage-drc-gds-missing block-damage-drc-gds-truncated \
        block-damage-lvs-swap block-damage-lvs-cdl-missing block-damage-lvs-gds-missing block-damage-lvs-lvsdb-truncated \
        block-damage-sta-no-liberty block-damage-sta-unresolved block-damage-sta-liberty-missing \
        block-damage-sta-liberty-truncated block-damage-sta-netlist-missing block-damage-sta-netlist-truncated \
        block-damage-sta-sdc-missing block-damage-sta-sdc-truncated block-damage-sta-spef-missing \
        block-damage-sta-spef-truncated \
        block-damage-cells-missing block-damage-instance-changed block-damage-cells-list-missing \
        block-damage-cells-list-empty block-damage-cells-list-unparsed block-damage-instances-missing \
        block-damage-instances-unparsed \
        block-sdc-inside block-sdc-output-inside $(addprefix block-damage-sdc-,$(BLOCK_SDC_DAMAGES)) \
        block-damage-sdc-sdc-missing block-damage-sdc-log-missing block-damage-sdc-spec-missing \
        block-damage-sdc-netlist-missing block-damage-sdc-spec-truncated block-damage-sdc-log-truncated \
        block-damage-sdc-netlist-truncated
# The flow as a check, from scratch: its own Makefile does not see a changed LEF or GDS of ours.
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

# Every corner's Liberty of ours is there: the flow is not to drop a corner whose file is missing.
block-liberty:
	@for lib in $(BLOCK_TYP_LIB) $(BLOCK_SLOW_LIB) $(BLOCK_FAST_LIB); do \
	  test -s $$lib || { echo "BLK-0020: no Liberty $$lib: the block takes every corner's (typ, slow, fast)"; exit 1; }; done

# The flow runs while any input is newer than the final GDS (its own Makefile then decides what to
# redo); the seconds go to build/block/flow.seconds.
block-flow: block-liberty $(BLOCK_V) $(BLOCK_CELLS) $(BLOCK_LIBRARY) $(BLOCK_INSTANCES)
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

# The damage cases' inputs: an input removed is a path under $(BLOCK_REMOVED), which nothing writes;
# one garbled is cut to half its bytes, as a write that stopped leaves it ($(call truncated,IN,OUT)).
BLOCK_REMOVED := $(BLOCK)/removed
truncated = mkdir -p $(dir $(2)) && $(call half_of,$(1)) > $(2)

# The kit's DRC of a GDS of the block, every rule but density (never --disable_extra_rules); verdict
# from the report database: $(call block_drc,GDS,RUN_DIR).
block_drc = bash -c 'rm -rf $(2); $(BLOCK_TASKSET) $(KLAYOUT_PY) $(DRC) --path=$(1) --topcell=$(BLOCK_TOP) \
	  --run_dir=$(2) --no_density --mp=$(BLOCK_CORES) --density_thr=$(BLOCK_CORES) > /dev/null; \
	  $(DRC_VERDICT) $(2)'
block-drc: ## the kit's DRC (--no_density) of the block's final GDS
	@$(CHECK) 13-block drc -- $(call block_drc,$(BLOCK_GDS_FINAL),$(BLOCK)/drc)

# DRC damage: the whole block's DRC takes over a minute on one thread, so the planted fault lies in a
# clip of the block (scripts/test/damage_block_gds.py: its instances and wires around our first cell,
# whole), checked in a third of that: a Metal1 bar exactly the kit's M1.b from the block's Metal1 must
# pass, one grid step closer must fail M1.b. The final GDS removed (no report) and cut to half its
# bytes (the deck stops reading it).
.PHONY: block-drc-clip-inside block-damage-drc-m1-spacing block-damage-drc-gds-missing block-damage-drc-gds-truncated
block-drc-clip-inside:
	@mkdir -p $(BLOCK)/damage-drc && $(KLAYOUT_PY) scripts/test/damage_block_gds.py $(BLOCK_GDS_FINAL) \
	  $(BLOCK)/damage-drc/m1-inside.gds $(TECH) m1-inside
	@$(CHECK) 13-block drc-clip-inside -- $(call block_drc,$(BLOCK)/damage-drc/m1-inside.gds,$(BLOCK)/damage-drc/m1-inside)

block-damage-drc-m1-spacing:
	@mkdir -p $(BLOCK)/damage-drc && $(KLAYOUT_PY) scripts/test/damage_block_gds.py $(BLOCK_GDS_FINAL) \
	  $(BLOCK)/damage-drc/m1-spacing.gds $(TECH) m1-spacing
	@$(CHECK) --expect-fail 'DRC-0002: M1.b' 13-block damage-drc-m1-spacing -- \
	  $(call block_drc,$(BLOCK)/damage-drc/m1-spacing.gds,$(BLOCK)/damage-drc/m1-spacing)

block-damage-drc-gds-missing:
	@$(CHECK) --expect-fail DRC-0001 13-block damage-drc-gds-missing -- \
	  $(call block_drc,$(BLOCK_REMOVED)/6_final.gds,$(BLOCK)/damage-drc/gds-missing)

block-damage-drc-gds-truncated:
	@$(call truncated,$(BLOCK_GDS_FINAL),$(BLOCK)/damage-drc/truncated.gds)
	@$(CHECK) --expect-fail DRC-0004 13-block damage-drc-gds-truncated -- \
	  $(call block_drc,$(BLOCK)/damage-drc/truncated.gds,$(BLOCK)/damage-drc/gds-truncated)

# The kit's LVS (deep: the hierarchy of cells kept) of a GDS of the block against a CDL:
# $(call block_lvs,GDS,CDL,RUN_DIR).
block_lvs = bash -c 'rm -rf $(3); $(BLOCK_TASKSET) $(KLAYOUT_PY) $(LVS) --layout=$(1) --netlist=$(2) \
	  --topcell=$(BLOCK_TOP) --run_dir=$(3) --run_mode=deep > /dev/null; $(LVS_VERDICT) $(3)'
block-lvs: $(BLOCK_CDL) ## the kit's LVS (deep) of the block's final GDS against its routed netlist
	@$(CHECK) 13-block lvs -- $(call block_lvs,$(BLOCK_GDS_FINAL),$(BLOCK_CDL),$(BLOCK)/lvs)

# LVS damage: the routed netlist's CDL with the first two input nets of our first instance swapped;
# the CDL removed, the GDS removed (no report); block-lvs's report cut to half its bytes.
.PHONY: block-damage-lvs-swap block-damage-lvs-cdl-missing block-damage-lvs-gds-missing block-damage-lvs-lvsdb-truncated
block-damage-lvs-swap: $(BLOCK_CDL)
	@mkdir -p $(BLOCK)/damage-lvs
	@awk '!done && /^Xu_c/ { t = $$3; $$3 = $$4; $$4 = t; done = 1 } { print }' $(BLOCK_CDL) > $(BLOCK)/damage-lvs/swapped.cdl
	@$(CHECK) --expect-fail LVS-0002 13-block damage-lvs-swap -- \
	  $(call block_lvs,$(BLOCK_GDS_FINAL),$(BLOCK)/damage-lvs/swapped.cdl,$(BLOCK)/damage-lvs/run)

block-damage-lvs-cdl-missing:
	@$(CHECK) --expect-fail LVS-0001 13-block damage-lvs-cdl-missing -- \
	  $(call block_lvs,$(BLOCK_GDS_FINAL),$(BLOCK_REMOVED)/$(BLOCK_TOP).cdl,$(BLOCK)/damage-lvs/cdl-missing)

block-damage-lvs-gds-missing: $(BLOCK_CDL)
	@$(CHECK) --expect-fail LVS-0001 13-block damage-lvs-gds-missing -- \
	  $(call block_lvs,$(BLOCK_REMOVED)/6_final.gds,$(BLOCK_CDL),$(BLOCK)/damage-lvs/gds-missing)

block-damage-lvs-lvsdb-truncated: block-lvs
	@rm -rf $(BLOCK)/damage-lvs/lvsdb-truncated && cp -r $(BLOCK)/lvs $(BLOCK)/damage-lvs/lvsdb-truncated
	@$(call truncated,$(BLOCK)/lvs/6_final.lvsdb,$(BLOCK)/damage-lvs/lvsdb-truncated/6_final.lvsdb)
	@$(CHECK) --expect-fail LVS-0005 13-block damage-lvs-lvsdb-truncated -- \
	  $(LVS_VERDICT) $(BLOCK)/damage-lvs/lvsdb-truncated

# OpenSTA over the routed block (scripts/block/sta.tcl), each input named in the environment; a case
# names another value after them: $(call block_sta,VAR=VALUE ...).
BLOCK_STA_INPUTS = KIT_LIB=$(KIT_LIB) FSG_LIBS="$(BLOCK_TYP_LIB)" NETLIST=$(BLOCK_RESULTS)/6_final.v \
	INSTANCES=$(BLOCK_INSTANCES) TOP=$(BLOCK_TOP)
BLOCK_STA_TIMING = CELLS=$(BLOCK_CELLS) SDC=$(BLOCK_RESULTS)/6_final.sdc SPEF=$(BLOCK_RESULTS)/6_final.spef $(BLOCK_LEAST_SLACK)
# The spec's least setup and hold slack, which sta.tcl judges the worst slacks against.
block_spec_slack = $(shell python3 -c 'import json; print(json.load(open("$(BLOCK_SPEC)"))["least_slack"]["$(1)"])')
BLOCK_LEAST_SLACK = MIN_SETUP_SLACK=$(call block_spec_slack,setup) MIN_HOLD_SLACK=$(call block_spec_slack,hold)
block_sta = env $(BLOCK_STA_INPUTS) $(1) sta -no_init -no_splash -exit scripts/block/sta.tcl
block-sta: ## OpenSTA timing of the routed block with our Liberty and the routed parasitics
	@$(CHECK) 13-block sta -- $(call block_sta,$(BLOCK_STA_TIMING))

# The slack judgement on each side of each term: the least slack set 1 ps under the worst slack this
# block measures passes, 1 ps over it fails, for setup and for hold alone (the other term at the spec's
# value); a timing run given no least slack fails.
.PHONY: $(addprefix block-sta-slack-,$(BLOCK_SLACK_CASES)) block-damage-sta-slack-missing
$(addprefix block-sta-slack-,$(BLOCK_SLACK_CASES)): block-sta-slack-%:
	@set -- $(subst -, ,$*); \
	worst=$$($(call block_sta,$(BLOCK_STA_TIMING)) | sed -n "s/^block: worst $$1 slack \([-0-9.]*\) ns.*/\1/p"); \
	test -n "$$worst" || { echo "BLK-0063: no worst $$1 slack measured"; exit 1; }; \
	least=$$(echo "$$worst $(if $(findstring past,$*),+,-) 0.001" | bc -l); \
	var=$$(echo $$1 | tr a-z A-Z); \
	$(CHECK) $(if $(findstring past,$*),--expect-fail $(if $(findstring setup,$*),BLK-0060,BLK-0061) 13-block damage-sta-slack-$*,13-block sta-slack-$*) -- \
	  $(call block_sta,$(BLOCK_STA_TIMING) MIN_$${var}_SLACK=$$least)

block-damage-sta-slack-missing:
	@$(CHECK) --expect-fail BLK-0062 13-block damage-sta-slack-missing -- \
	  $(call block_sta,$(subst $(BLOCK_LEAST_SLACK),,$(BLOCK_STA_TIMING)))

# Every library cell of the LEF stands in the routed netlist, and every generated instance of ours
# keeps its cell (the flow neither removed nor resized one).
block-cells: ## every library cell is in the routed block
	@$(CHECK) 13-block every-cell -- $(call block_sta,CELLS=$(BLOCK_LIBRARY))

# STA damage, each one input of block-sta changed:
# - without our Liberty; our Liberty with one cell renamed (its instance unresolved, a black box);
# - removed: our typical Liberty, the routed netlist, the SDC, the SPEF (no timing on wire load alone);
# - cut to half its bytes: our typical Liberty, the routed netlist, the SDC, the SPEF.
BLOCK_STA_DAMAGES := no-liberty unresolved liberty-missing liberty-truncated netlist-missing netlist-truncated \
	sdc-missing sdc-truncated spef-missing spef-truncated
BLK_STA_no-liberty := BLK-0011 FSG_LIBS=""
BLK_STA_unresolved := BLK-0013 FSG_LIBS=$(BLOCK)/damage-sta/renamed.lib
BLK_STA_liberty-missing := BLK-0058 FSG_LIBS=$(BLOCK_REMOVED)/$(notdir $(BLOCK_TYP_LIB))
BLK_STA_liberty-truncated := BLK-0010 FSG_LIBS=$(BLOCK)/damage-sta/truncated.lib
BLK_STA_netlist-missing := BLK-0050 NETLIST=$(BLOCK_REMOVED)/6_final.v
BLK_STA_netlist-truncated := BLK-0012 NETLIST=$(BLOCK)/damage-sta/truncated.v
BLK_STA_sdc-missing := BLK-0051 SDC=$(BLOCK_REMOVED)/6_final.sdc
BLK_STA_sdc-truncated := BLK-0055 SDC=$(BLOCK)/damage-sta/truncated.sdc
BLK_STA_spef-missing := BLK-0052 SPEF=$(BLOCK_REMOVED)/6_final.spef
BLK_STA_spef-truncated := BLK-0016 SPEF=$(BLOCK)/damage-sta/truncated.spef
# What each case writes first (make's rules for our Liberty and lists stay out of it: a damage case
# never rebuilds them).
BLK_STA_PLANT_unresolved = sed '0,/cell (fsg_[a-z0-9_]*)/s//cell (fsg_renamed_1)/' $(BLOCK_TYP_LIB) > $(BLOCK)/damage-sta/renamed.lib
BLK_STA_PLANT_liberty-truncated = $(call truncated,$(BLOCK_TYP_LIB),$(BLOCK)/damage-sta/truncated.lib)
BLK_STA_PLANT_netlist-truncated = $(call truncated,$(BLOCK_RESULTS)/6_final.v,$(BLOCK)/damage-sta/truncated.v)
BLK_STA_PLANT_sdc-truncated = $(call truncated,$(BLOCK_RESULTS)/6_final.sdc,$(BLOCK)/damage-sta/truncated.sdc)
BLK_STA_PLANT_spef-truncated = $(call truncated,$(BLOCK_RESULTS)/6_final.spef,$(BLOCK)/damage-sta/truncated.spef)
.PHONY: $(addprefix block-damage-sta-,$(BLOCK_STA_DAMAGES))
$(addprefix block-damage-sta-,$(BLOCK_STA_DAMAGES)): block-damage-sta-%:
	@mkdir -p $(BLOCK)/damage-sta
	@$(BLK_STA_PLANT_$*)
	@$(CHECK) --expect-fail $(firstword $(BLK_STA_$*)) 13-block damage-sta-$* -- \
	  $(call block_sta,$(BLOCK_STA_TIMING) $(wordlist 2,9,$(BLK_STA_$*)))

# Cell damage, each one input of block-cells changed:
# - a library cell the block does not hold (a name added to the cell list);
# - an instance of ours listed with another cell than the routed netlist's (as if resized);
# - the cell list removed, empty, or with two names on its first line; the instance list removed, or
#   its first line cut to the instance's name.
BLOCK_CELLS_DAMAGES := cells-missing instance-changed cells-list-missing cells-list-empty cells-list-unparsed \
	instances-missing instances-unparsed
BLK_CELLS_cells-missing := BLK-0015 CELLS=$(BLOCK)/damage-cells/added.txt
BLK_CELLS_instance-changed := BLK-0017 INSTANCES=$(BLOCK)/damage-cells/changed.txt
BLK_CELLS_cells-list-missing := BLK-0053 CELLS=$(BLOCK_REMOVED)/library.txt
BLK_CELLS_cells-list-empty := BLK-0056 CELLS=$(BLOCK)/damage-cells/empty.txt
BLK_CELLS_cells-list-unparsed := BLK-0056 CELLS=$(BLOCK)/damage-cells/joined.txt
BLK_CELLS_instances-missing := BLK-0054 INSTANCES=$(BLOCK_REMOVED)/instances.txt
BLK_CELLS_instances-unparsed := BLK-0057 INSTANCES=$(BLOCK)/damage-cells/cut.txt
BLK_CELLS_PLANT_cells-missing = { cat $(BLOCK_LIBRARY); echo fsg_not_placed_1; } > $(BLOCK)/damage-cells/added.txt
BLK_CELLS_PLANT_instance-changed = sed '1s/_[0-9]*$$/_9/' $(BLOCK_INSTANCES) > $(BLOCK)/damage-cells/changed.txt
BLK_CELLS_PLANT_cells-list-empty = : > $(BLOCK)/damage-cells/empty.txt
BLK_CELLS_PLANT_cells-list-unparsed = sed '1{N;s/\n/ /}' $(BLOCK_LIBRARY) > $(BLOCK)/damage-cells/joined.txt
BLK_CELLS_PLANT_instances-unparsed = sed '1s/ .*//' $(BLOCK_INSTANCES) > $(BLOCK)/damage-cells/cut.txt
.PHONY: $(addprefix block-damage-,$(BLOCK_CELLS_DAMAGES))
$(addprefix block-damage-,$(BLOCK_CELLS_DAMAGES)): block-damage-%:
	@mkdir -p $(BLOCK)/damage-cells
	@$(BLK_CELLS_PLANT_$*)
	@$(CHECK) --expect-fail $(firstword $(BLK_CELLS_$*)) 13-block damage-$* -- \
	  $(call block_sta,CELLS=$(BLOCK_LIBRARY) $(wordlist 2,9,$(BLK_CELLS_$*)))

# The block is timed as its spec says (tests/cases/block/spec.json): the final SDC's clock, I/O delays,
# derates and limits, and the report stage's Liberty and RC rules.
# $(call block_sdc_check,SPEC,SDC,NETLIST,REPORT_LOG): an input left empty is the block's own.
BLOCK_SPEC := tests/cases/block/spec.json
BLOCK_REPORT_LOG = $(BLOCK_WORK)/logs/ihp-sg13g2/$(BLOCK_TOP)/base/6_report.log
block_sdc_check = scripts/block/sdc_check.py $(or $(1),$(BLOCK_SPEC)) $(or $(2),$(BLOCK_RESULTS)/6_final.sdc) \
	$(or $(3),$(BLOCK_RESULTS)/6_final.v) $(or $(4),$(BLOCK_REPORT_LOG))
# The check of a copy of the final SDC and report log that scripts/block/damage_sdc.py wrote for MODE.
block_sdc_damaged = scripts/block/damage_sdc.py $(BLOCK_RESULTS)/6_final.sdc $(BLOCK_REPORT_LOG) $(BLOCK)/damage-sdc/$(1) $(1)
.PHONY: block-sdc block-sdc-inside block-sdc-output-inside $(addprefix block-damage-sdc-,$(BLOCK_SDC_DAMAGES))
block-sdc: ## the block's final SDC, derates, limits and corner/RC pair against its spec
	@$(CHECK) 13-block sdc -- $(call block_sdc_check)

# Just inside the spec: the period and the first input delay 0.04 ps longer, the first output delay
# 0.04 ps shorter than the spec's, within sdc_check.py's tolerance (half the SDC's last written digit,
# 0.05 ps), must pass.
block-sdc-inside block-sdc-output-inside: block-sdc-%:
	@$(call block_sdc_damaged,$*)
	@$(CHECK) 13-block sdc-$* -- $(call block_sdc_check,,$(BLOCK)/damage-sdc/$*/6_final.sdc,,$(BLOCK)/damage-sdc/$*/6_report.log)

# Damage: each just past the spec or garbled (scripts/block/damage_sdc.py), with the message it must
# give: the period, one input's delay and one output's delay 1 ps longer and 1 ps shorter while the
# rest stay as the spec's; a derate added, a limit added, the slow corner's Liberty read; one line cut.
BLK_SDC_ID_period-up := BLK-0040
BLK_SDC_ID_period-down := BLK-0040
BLK_SDC_ID_input-up := BLK-0041
BLK_SDC_ID_input-down := BLK-0041
BLK_SDC_ID_output-up := BLK-0041
BLK_SDC_ID_output-down := BLK-0041
BLK_SDC_ID_derate := BLK-0042
BLK_SDC_ID_limit := BLK-0043
BLK_SDC_ID_corner := BLK-0044
BLK_SDC_ID_unparsed := BLK-0049
$(addprefix block-damage-sdc-,$(BLOCK_SDC_DAMAGES)): block-damage-sdc-%:
	@$(call block_sdc_damaged,$*)
	@$(CHECK) --expect-fail $(BLK_SDC_ID_$*) 13-block damage-sdc-$* -- \
	  $(call block_sdc_check,,$(BLOCK)/damage-sdc/$*/6_final.sdc,,$(BLOCK)/damage-sdc/$*/6_report.log)

# Its inputs removed (the final SDC, the report log, the spec, the routed netlist) and cut to half
# their bytes (the spec, the report log, the routed netlist; the SDC's cut line is `unparsed` above).
.PHONY: block-damage-sdc-sdc-missing block-damage-sdc-log-missing block-damage-sdc-spec-missing \
        block-damage-sdc-netlist-missing block-damage-sdc-spec-truncated block-damage-sdc-log-truncated \
        block-damage-sdc-netlist-truncated
block-damage-sdc-sdc-missing:
	@$(CHECK) --expect-fail BLK-0045 13-block damage-sdc-sdc-missing -- $(call block_sdc_check,,$(BLOCK_REMOVED)/6_final.sdc)
block-damage-sdc-log-missing:
	@$(CHECK) --expect-fail BLK-0046 13-block damage-sdc-log-missing -- $(call block_sdc_check,,,,$(BLOCK_REMOVED)/6_report.log)
block-damage-sdc-spec-missing:
	@$(CHECK) --expect-fail BLK-0047 13-block damage-sdc-spec-missing -- $(call block_sdc_check,$(BLOCK_REMOVED)/spec.json)
block-damage-sdc-netlist-missing:
	@$(CHECK) --expect-fail BLK-0048 13-block damage-sdc-netlist-missing -- $(call block_sdc_check,,,$(BLOCK_REMOVED)/6_final.v)
block-damage-sdc-spec-truncated:
	@$(call truncated,$(BLOCK_SPEC),$(BLOCK)/damage-sdc/truncated/spec.json)
	@$(CHECK) --expect-fail BLK-0039 13-block damage-sdc-spec-truncated -- \
	  $(call block_sdc_check,$(BLOCK)/damage-sdc/truncated/spec.json)
block-damage-sdc-log-truncated:
	@$(call truncated,$(BLOCK_REPORT_LOG),$(BLOCK)/damage-sdc/truncated/6_report.log)
	@$(CHECK) --expect-fail BLK-0038 13-block damage-sdc-log-truncated -- \
	  $(call block_sdc_check,,,,$(BLOCK)/damage-sdc/truncated/6_report.log)
block-damage-sdc-netlist-truncated:
	@$(call truncated,$(BLOCK_RESULTS)/6_final.v,$(BLOCK)/damage-sdc/truncated/6_final.v)
	@$(CHECK) --expect-fail BLK-0037 13-block damage-sdc-netlist-truncated -- \
	  $(call block_sdc_check,,,$(BLOCK)/damage-sdc/truncated/6_final.v)

# Our Liberty of one corner (slow) missing: the flow must stop before it starts (the rest are there).
.PHONY: block-damage-liberty-missing
block-damage-liberty-missing:
	@rm -rf $(BLOCK)/damage-liberty && mkdir -p $(BLOCK)/damage-liberty && \
	  ln -s $(CURDIR)/$(BLOCK_TYP_LIB) $(CURDIR)/$(BLOCK_FAST_LIB) $(BLOCK)/damage-liberty/
	@$(CHECK) --expect-fail BLK-0020 13-block damage-liberty-missing -- \
	  $(BLOCK_SUBMAKE) block-liberty LIBERTY_DIR=$(BLOCK)/damage-liberty

# The block's netlist from a LEF that is removed or cut to half its bytes (gen_block.py would write a
# block of the cells before the cut).
.PHONY: block-damage-gen-lef-missing block-damage-gen-lef-truncated
block_gen = python3 scripts/block/gen_block.py --lef $(1) --top $(BLOCK_TOP) --out $(BLOCK)/damage-gen/$(BLOCK_TOP).v
block-damage-gen-lef-missing:
	@mkdir -p $(BLOCK)/damage-gen
	@$(CHECK) --expect-fail BLK-0006 13-block damage-gen-lef-missing -- $(call block_gen,$(BLOCK_REMOVED)/$(notdir $(LEF_LIB)))
block-damage-gen-lef-truncated:
	@$(call truncated,$(LEF_LIB),$(BLOCK)/damage-gen/truncated.lef)
	@$(CHECK) --expect-fail BLK-0007 13-block damage-gen-lef-truncated -- $(call block_gen,$(BLOCK)/damage-gen/truncated.lef)

block-test: ## the block from scratch, its checks and damage cases
	@$(BLOCK_SUBMAKE) -k $(BLOCK_CHECKS) CELLS="$(BLOCK_LIST)"
