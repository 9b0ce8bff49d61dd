# fitsize-gates: `make` builds the tool and generates the library; `make test` runs every check.
# `make help` lists the targets.
SHELL := /bin/bash
.DEFAULT_GOAL := all
NPROC := $(shell nproc)
# ngspice is built with OpenMP: with GOMP's default busy-waiting, two ngspice runs sharing two cores
# took 4.3 s instead of 0.1 s each (measured under taskset -c 0,1). Passive waiting removes that.
export OMP_WAIT_POLICY := passive
# NumPy (the benches' charges) starts one BLAS thread per core at import: one is enough, and the cores are the jobs'.
export OPENBLAS_NUM_THREADS := 1
BUILD := build
TOOL := $(BUILD)/tool/fitsize-gates
TECH := tech/sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
tech = $(shell python3 -c 'import json,sys; print(json.load(open("$(TECH)/tech.json"))[sys.argv[1]])' $(1))
KIT_LIB = $(KIT)/$(call tech,kit_liberty_typ)
KIT_CELLLIST = $(KIT)/$(call tech,kit_celllist)
KIT_FUNCTIONS := $(BUILD)/kit/functions.txt
LIB_SPECS := $(sort $(wildcard cells/*.cells))
TEST_SPECS := $(sort $(wildcard tests/cases/*.cells))
CELLS_DIR := $(BUILD)/cells
# The resize loop's choices (width factors per cell: the library's and the re-made kit functions'),
# once `make resize` has made them. A drive-X cell is built from its family's drive-1 choice.
RESIZE := $(wildcard cells/resize.json)
# The kit's functions re-made at drives 1 and 2, beside the kit's cells (kit-compare, area-report, resize).
REMADE_SPEC := tests/cases/kit_remade.cells
TEST_CELLS_DIR := $(BUILD)/test-cells
CORNERS := tt ss ff
SIM_CORNERS := tt ss
CHECK := scripts/test/run_check.sh
# $(call half_of,FILE): the first half of FILE's bytes, on stdout (the gates' truncated inputs).
half_of = head -c $$(( $$(stat -c %s $(1)) / 2 )) $(1)
KLAYOUT_PY := $(PYTHON_EXE)
LAYOUT_DIR := $(BUILD)/layout
# Every cell is laid out.
LIB_LAYOUT_CELLS = $(CELLS)
TEST_LAYOUT_CELLS = $(TEST_CELLS)
LAYOUT_CELLS = $(LIB_LAYOUT_CELLS) $(TEST_LAYOUT_CELLS)
# A laid-out cell's GDS: library cells under build/cells/, test cells under build/layout/.
gds_of = $(if $(filter $(1),$(LIB_LAYOUT_CELLS)),$(CELLS_DIR),$(LAYOUT_DIR))/$(1)/$(1).gds
# Its extracted netlists, beside the GDS.
kpex_of = $(patsubst %.gds,%.kpex.spice,$(call gds_of,$(1)))
magic_of = $(patsubst %.gds,%.magic.spice,$(call gds_of,$(1)))
KIT_GDS = $(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
DRC := $(KIT)/libs.tech/klayout/tech/drc/run_drc.py
LVS := $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py
RESULTS := $(BUILD)/test/results
# The library LEF: regenerated under build/, committed in lef/ (make lef).
LEF_LIB := $(BUILD)/lef/fitsize_sg13g2.lef
LEF_COMMITTED := lef/fitsize_sg13g2.lef
# Characterization (build/char/) into one committed Liberty file per corner, named like the kit's.
CHAR := $(BUILD)/char
# What a measurement depends on besides the netlist: the benches, the Liberty reader and where the input's
# shape comes from.
CHAR_SOURCES = scripts/char/characterize.py scripts/lib/spice.py scripts/lib/vacask.py scripts/lib/liberty.py $(TECH)/char.json \
  $(GOVERNOR) $(VACASK_MODELS)
LIB_CORNERS := tt ss ff
LIBERTY_DIR := liberty
corner_name = $(shell sed -n '1s/^\* corner $(1): //p' $(TECH)/corners/$(1).spice)
liberty_of = $(LIBERTY_DIR)/fitsize_sg13g2_$(call corner_name,$(1)).lib
# Every corner's Liberty file is committed, and the tests check each (a missing one fails them).
LIBERTY_CORNERS = $(LIB_CORNERS)
# Cell names come from the specs through the tool, once it exists (see the recursive calls below).
CELLS ?=
TEST_CELLS ?=

.SECONDEXPANSION:
# Generated cells are results, not intermediates: keep them.
.SECONDARY:
.PHONY: all help deps tool library test unit ron checks golden clean area-report layout-report
all: library ## build the tool and generate the library into build/cells/

help: ## list the targets
	@grep -hE '^[a-zA-Z%_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 16

deps: ## install missing Debian packages and check the tools and the kit
	@scripts/deps.sh

tool: deps ## build the fitsize-gates binary and unit tests (CMake, Release)
	@cmake -S . -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=Release > /dev/null
	@set -o pipefail; cmake --build $(BUILD)/tool -j $(NPROC) 2>&1 | { grep -vE '^\[|^-- |make\[' || true; }

$(KIT_FUNCTIONS): $(TECH)/tech.json scripts/sta/kit_functions.tcl
	@mkdir -p $(@D)
	@echo "kit: reading cell functions from $(notdir $(KIT_LIB)) with OpenSTA"
	@KIT_LIB=$(KIT_LIB) KIT_CELLLIST=$(KIT_CELLLIST) OUT=$@ sta -no_init -no_splash -exit scripts/sta/kit_functions.tcl

library: tool $(KIT_FUNCTIONS) ## generate every cell of cells/ with its GDS and extracted netlists (in parallel)
	@$(MAKE) --no-print-directory -j$(NPROC) cells \
	  CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))"

cell-%: tool $(KIT_FUNCTIONS) ## generate one cell with its GDS and extracted netlists, e.g. make cell-fsg_a211oi_1
	@$(MAKE) --no-print-directory $(CELLS_DIR)/$*/$*.cdl $(CELLS_DIR)/$*/$*.gds $(CELLS_DIR)/$*/$*.kpex.spice \
	  $(CELLS_DIR)/$*/$*.magic.spice CELLS=$*

.PHONY: cells lef
# (Second expansion: the governor and the models are defined further down.)
cells: $$(GOVERNOR) $$(VACASK_MODELS) $(foreach c,$(CELLS),$(CELLS_DIR)/$(c)/$(c).cdl) \
       $(foreach c,$(LIB_LAYOUT_CELLS),$(call gds_of,$(c)) $(call kpex_of,$(c)) $(call magic_of,$(c)) \
         $(patsubst %.spice,%.rc.osdi,$(call kpex_of,$(c)))) $(LEF_LIB)

# The library's LEF from the macros `generate --layout` writes beside each cell's geometry; `make lef`
# commits it (lef/), and the tests require the regenerated file to equal the committed one.
$(LEF_LIB): $$(foreach c,$$(LIB_LAYOUT_CELLS),$(CELLS_DIR)/$$(c)/$$(c).geom.json) $(TOOL)
	@mkdir -p $(@D)
	@$(TOOL) lef --out $@ $(foreach c,$(sort $(LIB_LAYOUT_CELLS)),$(CELLS_DIR)/$(c)/$(c).lef)
	@echo "lef: wrote $@"

lef: library ## copy the regenerated library LEF into lef/ (committed)
	@mkdir -p $(dir $(LEF_COMMITTED)) && cp $(LEF_LIB) $(LEF_COMMITTED)
	@echo "lef: wrote $(LEF_COMMITTED)"

# One tool run writes a cell's CDL, Verilog, truth table and sizing report together (or none of them).
$(CELLS_DIR)/%.cdl: $(TOOL) $(LIB_SPECS) $(KIT_FUNCTIONS) $(TECH)/tech.json $(TECH)/ron.json $(RESIZE)
	@start=$$(date +%s.%N); \
	$(TOOL) generate --tech $(TECH) $(addprefix --spec ,$(LIB_SPECS)) --kit-functions $(KIT_FUNCTIONS) $(addprefix --resize ,$(RESIZE)) \
	  --cell $(notdir $*) --out $(CELLS_DIR) && \
	printf 'generate %-16s %5.2f s\n' $(notdir $*) $$(echo "$$(date +%s.%N) - $$start" | bc)

$(TEST_CELLS_DIR)/%.cdl: $(TOOL) $(TEST_SPECS) $(TECH)/tech.json $(TECH)/ron.json $(RESIZE)
	@$(TOOL) generate --tech $(TECH) $(addprefix --spec ,$(TEST_SPECS)) $(addprefix --resize ,$(RESIZE)) \
	  --cell $(notdir $*) --out $(TEST_CELLS_DIR)

# Layout: the tool places and routes (NAME.geom.json, with the cell's other views); KLayout writes GDS.
# The place-and-route time goes beside the geometry for `make layout-report`.
$(CELLS_DIR)/%.geom.json: $(TOOL) $(LIB_SPECS) $(KIT_FUNCTIONS) $(TECH)/tech.json $(TECH)/row.json $(TECH)/ron.json $(RESIZE)
	@start=$$(date +%s.%N); \
	$(TOOL) generate --tech $(TECH) $(addprefix --spec ,$(LIB_SPECS)) --kit-functions $(KIT_FUNCTIONS) $(addprefix --resize ,$(RESIZE)) \
	  --cell $(notdir $*) --layout --out $(CELLS_DIR) && \
	echo "$$(date +%s.%N) - $$start" | bc > $(@:.geom.json=.layout-seconds) && \
	printf 'layout   %-16s %5.2f s\n' $(notdir $*) $$(cat $(@:.geom.json=.layout-seconds))

$(LAYOUT_DIR)/%.geom.json: $(TOOL) $(TEST_SPECS) $(TECH)/tech.json $(TECH)/row.json $(TECH)/ron.json $(RESIZE)
	@start=$$(date +%s.%N); \
	$(TOOL) generate --tech $(TECH) $(addprefix --spec ,$(TEST_SPECS)) $(addprefix --resize ,$(RESIZE)) \
	  --cell $(notdir $*) --layout --out $(LAYOUT_DIR) && \
	echo "$$(date +%s.%N) - $$start" | bc > $(@:.geom.json=.layout-seconds) && \
	printf 'layout   %-16s %5.2f s\n' $(notdir $*) $$(cat $(@:.geom.json=.layout-seconds))

%.gds: %.geom.json scripts/klayout/write_gds.py
	@$(KLAYOUT_PY) scripts/klayout/write_gds.py $< $@

# Extraction with parasitics: klayout-pex (2.5D, RC) is the main route, Magic (RC) the cross-check.
export KPEX_VENV := $(CURDIR)/$(BUILD)/venv/kpex
# extract.py leaves an unchanged netlist untouched, and the stamp records the run: a cell laid out
# again to the same GDS is not characterized again (hours), as the arcs depend on the netlist's date.
%.kpex.stamp: %.gds scripts/pex/extract.py
	@start=$$(date +%s.%N); scripts/pex/extract.py kpex $< $(notdir $*) $*.kpex.spice && touch $@ && \
	printf 'extract  %-16s %5.2f s (klayout-pex)\n' $(notdir $*) $$(echo "$$(date +%s.%N) - $$start" | bc)

%.kpex.spice: %.kpex.stamp
	@test -f $@ || { rm -f $<; echo "EXT-0006: $@ is missing: run make again"; false; }

%.magic.spice: %.gds scripts/pex/extract.py scripts/magic/extract.tcl
	@scripts/pex/extract.py magic $< $(notdir $*) $@

# The characterization's step governor, a Verilog-A device compiled by OpenVAF for ngspice.
GOVERNOR := $(BUILD)/osdi/fsg_stepgov.osdi
$(GOVERNOR): scripts/spice/fsg_stepgov.va
	@mkdir -p $(@D)
	@openvaf $< -o $@.tmp > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; rm -f $@.tmp; false; }
	@mv $@.tmp $@

# The kit's MOS models in VACASK's language (scripts/char/vacask_models.py), for the characterization's
# VACASK benches; deps installs VACASK.
VACASK_MODELS := $(BUILD)/vacask/models/cornerMOSlv.lib
$(VACASK_MODELS): scripts/char/vacask_models.py | deps
	@scripts/char/vacask_models.py $(BUILD)/venv/vacask $(@D) > $(BUILD)/vacask-models.log 2>&1 || { cat $(BUILD)/vacask-models.log; false; }

# Each cell's R and C as one Verilog-A module that its VACASK benches load (scripts/lib/vacask.py), compiled
# once per extraction rather than once per bench.
%.kpex.rc.osdi: %.kpex.spice scripts/lib/vacask.py $(VACASK_MODELS)
	@scripts/lib/vacask.py network $(notdir $*) $<

# R_on fit: one batched ngspice run per corner (both devices, both points).
$(BUILD)/ron/%/points.txt: scripts/spice/ron.cir $(TECH)/corners/%.spice
	@mkdir -p $(@D)
	@cp $(KIT)/libs.tech/ngspice/.spiceinit $(@D)/ && cp $(TECH)/corners/$*.spice $(@D)/corner.spice
	@cp scripts/spice/ron.cir $(@D)/
	@cd $(@D) && PDK=ihp-sg13g2 ngspice -b ron.cir > ngspice.log 2>&1 && grep '^POINT' ngspice.log > points.txt.tmp
	@mv $@.tmp $@

$(BUILD)/ron/ron.json: $(TOOL) $(foreach c,$(CORNERS),$(BUILD)/ron/$(c)/points.txt)
	@$(TOOL) ron-fit --tech $(TECH) $(foreach c,$(CORNERS),--points $(c)=$(BUILD)/ron/$(c)/points.txt) --out $@

ron: tool $(BUILD)/ron/ron.json ## measure R_on at every corner into tech/sg13g2/ron.json
	@cp $(BUILD)/ron/ron.json $(TECH)/ron.json
	@echo "ron: wrote $(TECH)/ron.json"

test: library ## run every check: unit, R_on, specs, Verilog and ngspice, DRC, LVS, XOR, pin access, extraction, Liberty, damage cases
	@rm -rf $(RESULTS) $(BUILD)/test/work
	@mkdir -p $(RESULTS)
	@$(MAKE) --no-print-directory -k -j$(NPROC) checks \
	  CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))" \
	  TEST_CELLS="$$($(TOOL) list $(addprefix --spec ,$(TEST_SPECS)))" || touch $(RESULTS)/make-failed
	@scripts/test/summary.sh $(RESULTS)

unit: tool ## unit tests of every stage only (quick)
	@cd $(BUILD)/tool && ctest --output-on-failure -j $(NPROC)

# --- checks: each writes one result under $(RESULTS) through $(CHECK) --------------------------------
W := $(BUILD)/test/work
DG := $(W)/damage-layout
# The layout damage cases damage this cell.
DAMAGE_CELL := fsg_nand2_1
ALL_CELL_DIRS = $(foreach c,$(CELLS),$(CELLS_DIR)/$(c)) $(foreach c,$(TEST_CELLS),$(TEST_CELLS_DIR)/$(c))
# The calibration's kit cells and entry types (its checks are below; the list of checks needs them here,
# as a rule's prerequisites are expanded when make reads the rule).
CAL := $(BUILD)/calibration
CAL_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor4_1 sg13g2_a21oi_1 sg13g2_o21ai_1
CAL_ENTRIES := delay transition capacitance internal_power leakage
CAL_JOBS ?= 1
# The routed block of every library cell (BLOCK_CHECKS): first, as its flow is the longest check.
include scripts/block/block.mk scripts/block/compare.mk
CHECK_TARGETS = $(BLOCK_CHECKS) check-unit check-ron check-bad-specs check-determinism check-kit-duplicates \
        $(foreach d,$(ALL_CELL_DIRS),check-verilog/$(d)) \
        $(foreach d,$(ALL_CELL_DIRS),$(foreach k,$(SIM_CORNERS),check-spice-$(k)/$(d))) \
        $(foreach k,$(SIM_CORNERS),damage-swap-spice-$(k)) damage-swap-verilog damage-ron \
        $(foreach c,$(LAYOUT_CELLS),check-drc/$(c) check-lvs/$(c) check-xor/$(c) check-pins/$(c)) damage-drc-m1-spacing \
        damage-pin-narrowed check-pin-window-exact damage-pin-window-under \
        damage-lvs-contact damage-lvs-swap damage-xor-copy check-abutment damage-abutment-unmirrored \
        damage-determinism \
        check-lef-equal damage-lef-changed $(foreach c,$(LIB_LAYOUT_CELLS),check-lef-pins/$(c)) damage-lef-pin-moved \
        $(foreach c,$(LAYOUT_CELLS),$(foreach k,$(SIM_CORNERS),check-pex-$(k)/$(c))) \
        $(foreach k,$(SIM_CORNERS),damage-pex-swap-$(k) damage-pex-cut-$(k)) \
        $(foreach k,$(LIBERTY_CORNERS),check-liberty-read/$(k) $(foreach c,$(CELLS),check-liberty/$(k)/$(c))) \
        $(foreach k,$(LIBERTY_CORNERS),damage-liberty-halved/$(k) damage-liberty-truncated/$(k)) \
        $(foreach k,$(LIBERTY_CORNERS),check-liberty-yosys/$(k) check-liberty-power/$(k) damage-liberty-yosys-function/$(k)) \
        $(foreach k,$(LIBERTY_CORNERS),damage-liberty-power-negative/$(k) damage-liberty-power-when/$(k)) \
        check-calibration $(foreach e,$(CAL_ENTRIES),$(foreach b,inside past,$(foreach d,high low,check-calibration-bound/$(e)/$(b)/$(d))))
# Nothing may be left out of `make test` but what NOT_YET_MET.md lists.
# The step governor bounds the steps inside its windows as characterize.py relies on; its damage cases
# (damage-stepgov-*: planted bugs in the governor, its library removed or garbled) are in
# scripts/test/gates/liberty-char.mk.
check-stepgov: $(GOVERNOR) $(VACASK_MODELS)
	@$(CHECK) 12-liberty step-governor -- scripts/char/stepgov_check.py $< $(W)/stepgov

# The benchmark's comparison (scripts/char/bench.py) on a fixture of one arc in three equal copies: VACASK's
# value at one point moved just inside each bound must pass, just past it must fail, on each side of every
# entry type (delays and transitions 1 %: 0.8 % and 1.2 %; energies 3 %: 2.5 % and 3.5 %), the copies made
# by scripts/test/damage_bench.py.
BENCH_CASE := tests/cases/char-bench
bench_shift = $(if $(findstring energy,$(1)),$(if $(filter past,$(2)),0.035,0.025),$(if $(filter past,$(2)),0.012,0.008))
define bench_bound_check
check-bench-bound/$(1)/$(2)/$(3):
	@scripts/test/damage_bench.py shift $$(BENCH_CASE)/vacask $$(W)/bench-bound/$(1)-$(2)-$(3)/vacask $(1) $(if $(filter low,$(3)),-)$$(call bench_shift,$(1),$(2))
	@$$(CHECK) $(if $(filter past,$(2)),--expect-fail CHR-0020 5-damage,13-char-bench) bench-$(1)-$(2)-$(3) -- scripts/char/bench.py compare \
	  $$(W)/bench-bound/$(1)-$(2)-$(3)/report.md $$(BENCH_CASE)/fine $$(BENCH_CASE)/ngspice $$(W)/bench-bound/$(1)-$(2)-$(3)/vacask
endef
BENCH_ENTRIES := cell_rise cell_fall rise_transition fall_transition rise_energy fall_energy
$(foreach e,$(BENCH_ENTRIES),$(foreach b,inside past,$(foreach d,high low,$(eval $(call bench_bound_check,$(e),$(b),$(d))))))

# Damage: `make release` must refuse while the list holds a row (a copy with one row). RELEASE_CASE runs
# it where git finds no repository, so that a release case that is not refused still tags nothing.
RELEASE_CASE = env GIT_DIR=$(abspath $(W))/no-repository $(MAKE) --no-print-directory release VERSION=check
damage-release-with-row:
	@mkdir -p $(W)/damage-release && sed -n '1,/^|---/p' NOT_YET_MET.md > $(W)/damage-release/list.md
	@echo '| a figure | 1 | 2 | 13 |' >> $(W)/damage-release/list.md
	@$(CHECK) --expect-fail REL-0002 5-damage release-with-a-row -- $(RELEASE_CASE) NOT_YET_MET=$(W)/damage-release/list.md

CHECK_TARGETS += damage-no-skips-check-left-out damage-no-skips-hidden-unit-test damage-release-with-row \
        check-stepgov damage-stepgov-coarse damage-stepgov-past \
        $(foreach e,$(BENCH_ENTRIES),$(foreach b,inside past,$(foreach d,high low,check-bench-bound/$(e)/$(b)/$(d))))

# $(call NO_SKIPS,OPTIONS,RUN[,LIST]): make's own database of the makefiles, read with the cells `make test` gives.
NO_SKIPS = scripts/test/no_skips.py $(1) $(or $(3),NOT_YET_MET.md) CELLS="$(strip $(CELLS))" TEST_CELLS="$(strip $(TEST_CELLS))" \
  -- $(2) check-no-skips
check-no-skips:
	@$(CHECK) 0-list no-skips -- $(call NO_SKIPS,,$(CHECKS_RUN))

# Damage: a check left out of make test, and a unit test hidden with Catch2's [.] tag, must be caught.
damage-no-skips-check-left-out:
	@$(CHECK) --expect-fail 'TST-0001: Makefile: damage-ron' 5-damage list-check-left-out -- \
	  $(call NO_SKIPS,,$(filter-out damage-ron,$(CHECKS_RUN)))

damage-no-skips-hidden-unit-test:
	@rm -rf $(W)/damage-no-skips && mkdir -p $(W)/damage-no-skips && cp -r src $(W)/damage-no-skips/
	@sed -i '0,/TEST_CASE("\([^"]*\)")/s//TEST_CASE("\1", "[.]")/' $(W)/damage-no-skips/src/sizing/tests/test_ron.cpp
	@$(CHECK) --expect-fail TST-0002 5-damage list-hidden-unit-test -- $(call NO_SKIPS,--src $(W)/damage-no-skips/src,$(CHECKS_RUN))

.PHONY: check-stepgov damage-stepgov-coarse damage-stepgov-past damage-release-with-row check-no-skips damage-no-skips-check-left-out damage-no-skips-hidden-unit-test check-unit check-ron check-bad-specs check-determinism check-kit-duplicates damage-swap-verilog damage-ron \
        damage-drc-m1-spacing damage-pin-narrowed check-pin-window-exact damage-pin-window-under damage-lvs-contact damage-lvs-swap damage-xor-copy check-abutment \
        damage-abutment-unmirrored damage-determinism
check-unit:
	@$(CHECK) 1-unit all -- scripts/test/unit.sh $(BUILD)/tool

check-ron: $(BUILD)/ron/ron.json
	@$(CHECK) 1-ron regenerated-equals-committed -- scripts/test/same.sh $(TECH)/ron.json $(BUILD)/ron/ron.json

check-bad-specs: $(KIT_FUNCTIONS)
	@$(CHECK) 2-spec bad-specs -- scripts/test/bad_specs.sh $(TOOL) $(KIT_FUNCTIONS) tests/cases/bad $(W)/bad-specs

# The kit's cell list and Liberty functions, read by OpenSTA: no cell of ours may equal a kit cell.
check-kit-duplicates: $(KIT_FUNCTIONS)
	@$(CHECK) 2-spec no-kit-duplicate -- $(TOOL) list $(addprefix --spec ,$(LIB_SPECS)) --kit-functions $<

check-determinism:
	@$(CHECK) 2-spec deterministic-views -- env RESIZE="$(RESIZE)" scripts/test/determinism.sh $(TOOL) $(KIT_FUNCTIONS) $(W)/determinism $(CELLS_DIR) \
	  "$(strip $(LIB_LAYOUT_CELLS))" $(LIB_SPECS)

# Damage: a per-cell build with one CDL width changed must differ from the regenerated views.
damage-determinism:
	@rm -rf $(W)/damage-determinism && mkdir -p $(W)/damage-determinism && cp -r $(CELLS_DIR) $(W)/damage-determinism/cells
	@sed -i -E '0,/ w=[0-9.]+u/s/( w=[0-9.]+)u/\15u/' $(W)/damage-determinism/cells/fsg_a211oi_1/fsg_a211oi_1.cdl
	@! cmp -s $(CELLS_DIR)/fsg_a211oi_1/fsg_a211oi_1.cdl $(W)/damage-determinism/cells/fsg_a211oi_1/fsg_a211oi_1.cdl
	@$(CHECK) --expect-fail TST-0030 5-damage determinism-changed-cdl -- env RESIZE="$(RESIZE)" scripts/test/determinism.sh $(TOOL) $(KIT_FUNCTIONS) \
	  $(W)/damage-determinism/run $(W)/damage-determinism/cells "" $(LIB_SPECS)

check-verilog/%: %/$$(notdir $$*).cdl
	@$(CHECK) 3-verilog $(notdir $*) -- scripts/test/sim_check.py verilog $* $(W)/verilog/$(notdir $*)

# Damage: A and C swapped in a copy of the AOI21-style cell's Verilog model must fail against the spec.
AOI21T := $(TEST_CELLS_DIR)/fsg_aoi21t_1
damage-swap-verilog: $(AOI21T)/fsg_aoi21t_1.cdl
	@rm -rf $(W)/damage-verilog && mkdir -p $(W)/damage-verilog/fsg_aoi21t_1
	@cp $(AOI21T)/fsg_aoi21t_1.truth $(W)/damage-verilog/fsg_aoi21t_1/
	@scripts/test/swap_pins.py $(AOI21T)/fsg_aoi21t_1.v A C > $(W)/damage-verilog/fsg_aoi21t_1/fsg_aoi21t_1.v
	@$(CHECK) --expect-fail SIM-0001 5-damage swap-A-C-verilog -- scripts/test/sim_check.py verilog \
	  $(W)/damage-verilog/fsg_aoi21t_1 $(W)/damage-verilog/sim

# Damage: a committed R_on table with one value changed must differ from the regenerated one.
damage-ron: $(BUILD)/ron/ron.json
	@mkdir -p $(W)/damage-ron
	@sed '0,/"nmos_ohm_um": [0-9]/s//&1/' $(TECH)/ron.json > $(W)/damage-ron/ron.json
	@$(CHECK) --expect-fail TST-0010 5-damage ron-value-changed -- scripts/test/same.sh $(W)/damage-ron/ron.json $<

# The kit's DRC (never --disable_extra_rules) and LVS against the sizing stage's CDL, per cell; the
# verdicts are read from the report database and the .lvsdb and log, not from the exit codes.
# One KLayout thread per run (run_drc.py's --density_thr sets every deck's threads): make -j already
# fills the cores, and threaded deep mode crashed once in CI with signal 11 on the abutment array
# (KLayout issue 1907 reports the same random crashes on this kit's deck).
# The deck's run and its verdict apart, so that a case can damage what the run wrote before it is read.
drc_deck = $(KLAYOUT_PY) $(DRC) --path=$(1) --topcell=$(2) --run_dir=$(3) --no_density --density_thr=1 > /dev/null
DRC_VERDICT = $(KLAYOUT_PY) scripts/klayout/drc_verdict.py
run_drc = $(call drc_deck,$(1),$(2),$(3)); $(DRC_VERDICT) $(3)
# LVS also holds the CDL's .SUBCKT port order to the cell's Verilog model ($(5)): the kit's LVS matches
# ports by name, and a netlist that instantiates the cell by position relies on the order.
lvs_deck = $(KLAYOUT_PY) $(LVS) --layout=$(1) --netlist=$(2) --topcell=$(3) --run_dir=$(4) > /dev/null
LVS_VERDICT = $(KLAYOUT_PY) scripts/klayout/lvs_verdict.py
run_lvs = $(call lvs_deck,$(1),$(2),$(3),$(4)); $(LVS_VERDICT) $(4) $(2) $(5)

# The cells' DRC in one run of the deck rather than one each (the deck's start-up, ~17 s a run, was
# most of the per-cell runs' time): drc_batch.py writes every laid-out cell flat into one GDS, in a
# row, farther apart than any rule of the deck reaches, with each cell's box; each cell's verdict
# (check-drc/CELL) counts the violations within its own box, and one within no box fails every cell.
# The batch's recipe goes on past a failure (the deck exits 1 on a violation and on a crash alike):
# the verdicts read what it wrote, each failing with its own ID where it proved nothing.
DRC_BATCH_DIR = $(W)/drc-batch
drc_batch = $(KLAYOUT_PY) scripts/klayout/drc_batch.py $(1)/batch.gds $(1)/boxes.json $(2)
drc_batch_deck = $(call drc_deck,$(1)/batch.gds,drc_batch,$(1)/drc) 2> $(1)/deck.err
drc_cell_verdict = $(DRC_VERDICT) $(1)/drc $(1)/boxes.json $(2)
.PHONY: drc-batch
drc-batch: $$(ALL_GDS)
	@rm -rf $(DRC_BATCH_DIR) && mkdir -p $(DRC_BATCH_DIR)
	@start=$$(date +%s.%N); $(call drc_batch,$(DRC_BATCH_DIR),$^); $(call drc_batch_deck,$(DRC_BATCH_DIR)); \
	  printf 'drc-batch: one run of the deck for %d cells, %.1f s\n' $(words $^) $$(echo "$$(date +%s.%N) - $$start" | bc)

check-drc/%: drc-batch
	@$(CHECK) 6-drc $* -- $(call drc_cell_verdict,$(DRC_BATCH_DIR),$*)

check-lvs/%: $$(call gds_of,$$*)
	@rm -rf $(W)/lvs/$*
	@$(CHECK) 7-lvs $* -- bash -c '$(call run_lvs,$<,$(<:.gds=.cdl),$*,$(W)/lvs/$*,$(<:.gds=.v))'

# Every laid-out cell next to every other and to the kit's inv_1, nand2_1, fill_1 and decap_4, odd rows
# mirrored as a placer lays them: the array must be clean in the kit's DRC; built by a copy of
# abut_array.py that mirrors no row (tests/patches/abutment-unmirrored.patch) it must not be (wells and
# implants of neighbouring rows then clash).
ALL_GDS = $(foreach c,$(LAYOUT_CELLS),$(call gds_of,$(c)))
check-abutment: $(ALL_GDS)
	@rm -rf $(W)/abutment && mkdir -p $(W)/abutment
	@$(CHECK) 6-drc abutment-array -- bash -c '$(KLAYOUT_PY) scripts/klayout/abut_array.py $(W)/abutment/abut_array.gds \
	  $(KIT_GDS) $(ALL_GDS) && $(call run_drc,$(W)/abutment/abut_array.gds,abut_array,$(W)/abutment/drc)'

# (Two of our cells with the kit's four show it: the clash is in every row.)
damage-abutment-unmirrored: $(wordlist 1,2,$(ALL_GDS))
	@rm -rf $(DG)/abutment && mkdir -p $(DG)/abutment
	@$(CHECK) --expect-fail 'DRC-0002: pSD' 5-damage abutment-unmirrored -- bash -c 'scripts/test/patched.sh \
	  tests/patches/abutment-unmirrored.patch $(DG)/abutment/patched && \
	  $(KLAYOUT_PY) $(DG)/abutment/patched/scripts/klayout/abut_array.py $(DG)/abutment/abut_array.gds $(KIT_GDS) $^ && \
	  $(call run_drc,$(DG)/abutment/abut_array.gds,abut_array,$(DG)/abutment/drc)'

# No cell of ours may equal a kit cell (every kit cell, aligned at the origin): the same boundary and an
# empty XOR on Activ, GatPoly and Metal1.
check-xor/%: $$(call gds_of,$$*)
	@$(CHECK) 8-xor $* -- $(KLAYOUT_PY) scripts/klayout/xor_kit.py $< $(KIT_GDS)

# Every signal pin holds two Via1 access points, one of them with room for the via's Metal2 pad beside
# the cell's own Metal2 and Via1, and no Metal1 but the rails comes within M1.b of the cell's left and
# right edges.
check-pins/%: $$(call gds_of,$$*)
	@$(CHECK) 9-pin-access $* -- $(KLAYOUT_PY) scripts/klayout/pin_access.py $< $(TECH)

# Damage: pin A of the NAND2 narrowed below a via's width with its enclosures must fail pin access.
damage-pin-narrowed: $(call gds_of,$(DAMAGE_CELL))
	@rm -rf $(DG)/pin && mkdir -p $(DG)/pin
	@$(KLAYOUT_PY) scripts/klayout/damage_gds.py $< $(DG)/pin/$(DAMAGE_CELL).gds narrow-pin A
	@$(CHECK) --expect-fail PIN-0002 5-damage pin-narrowed -- $(KLAYOUT_PY) scripts/klayout/pin_access.py \
	  $(DG)/pin/$(DAMAGE_CELL).gds $(TECH)

# Metal2 over pin A of the NAND2 but for one via's window: its Metal2 pad exactly Mn.b from the
# Metal2 must pass, 1 nm closer must fail.
check-pin-window-exact damage-pin-window-under: $(call gds_of,$(DAMAGE_CELL))
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(KLAYOUT_PY) scripts/klayout/damage_gds.py $< $(DG)/$@/$(DAMAGE_CELL).gds metal2-window \
	  A:$(if $(filter check-%,$@),0,1) $(TECH)
	@$(CHECK) $(if $(filter check-%,$@),9-pin-access,--expect-fail PIN-0004 5-damage) $(patsubst check-%,%,$@) -- \
	  $(KLAYOUT_PY) scripts/klayout/pin_access.py $(DG)/$@/$(DAMAGE_CELL).gds $(TECH)

# The LEF: regenerated equal to the committed file, and every cell's pins exactly its GDS pin shapes.
# Damage: a committed LEF with one value changed must differ; a copy with one pin moved off its shape
# must fail the pin check.
.PHONY: check-lef-equal damage-lef-changed damage-lef-pin-moved
check-lef-equal: $(LEF_LIB)
	@$(CHECK) 11-lef regenerated-equals-committed -- scripts/test/same.sh $(LEF_COMMITTED) $<

damage-lef-changed: $(LEF_LIB)
	@mkdir -p $(W)/damage-lef
	@sed '0,/ANTENNAGATEAREA [0-9]/s//&1/' $(LEF_COMMITTED) > $(W)/damage-lef/changed.lef
	@$(CHECK) --expect-fail TST-0010 5-damage lef-value-changed -- scripts/test/same.sh $(W)/damage-lef/changed.lef $<

check-lef-pins/%: $$(call gds_of,$$*) $(LEF_LIB)
	@$(CHECK) 11-lef pins-$* -- $(KLAYOUT_PY) scripts/klayout/lef_pins.py $(LEF_LIB) $< $(TECH)/row.json

damage-lef-pin-moved: $(call gds_of,fsg_a211oi_1) $(LEF_LIB)
	@mkdir -p $(W)/damage-lef
	@scripts/test/damage_lef.py $(LEF_LIB) $(W)/damage-lef/moved.lef fsg_a211oi_1 move A1 0.48
	@$(CHECK) --expect-fail LEF-0005 5-damage lef-pin-moved -- $(KLAYOUT_PY) scripts/klayout/lef_pins.py \
	  $(W)/damage-lef/moved.lef $< $(TECH)/row.json

# Damage: the kit's inv_1 copied under one of our names must be found equal.
damage-xor-copy:
	@mkdir -p $(DG)
	@$(KLAYOUT_PY) scripts/test/kit_copy.py $(KIT_GDS) sg13g2_inv_1 fsg_inv_1 $(DG)/kit_copy.gds
	@$(CHECK) --expect-fail XOR-0001 5-damage xor-kit-copy -- $(KLAYOUT_PY) scripts/klayout/xor_kit.py $(DG)/kit_copy.gds $(KIT_GDS)

# Damage: a Metal1 bar 0.10 um from pin A of the NAND2 must fail DRC with M1.b; its pin A without
# the contact to its gate must fail LVS, and so must the AOI21-style cell against its CDL with A and C
# swapped.
damage-drc-m1-spacing: $(call gds_of,$(DAMAGE_CELL))
	@rm -rf $(DG)/m1 && mkdir -p $(DG)/m1
	@$(KLAYOUT_PY) scripts/klayout/damage_gds.py $< $(DG)/m1/$(DAMAGE_CELL).gds m1-spacing A
	@$(CHECK) --expect-fail 'DRC-0002: M1.b' 5-damage drc-m1-spacing -- bash -c '$(call run_drc,$(DG)/m1/$(DAMAGE_CELL).gds,$(DAMAGE_CELL),$(DG)/m1/drc)'

damage-lvs-contact: $(call gds_of,$(DAMAGE_CELL))
	@rm -rf $(DG)/cont && mkdir -p $(DG)/cont
	@$(KLAYOUT_PY) scripts/klayout/damage_gds.py $< $(DG)/cont/$(DAMAGE_CELL).gds remove-contact A
	@$(CHECK) --expect-fail LVS-0002 5-damage lvs-contact-removed -- bash -c '$(call run_lvs,$(DG)/cont/$(DAMAGE_CELL).gds,$(LAYOUT_DIR)/$(DAMAGE_CELL)/$(DAMAGE_CELL).cdl,$(DAMAGE_CELL),$(DG)/cont/lvs,$(LAYOUT_DIR)/$(DAMAGE_CELL)/$(DAMAGE_CELL).v)'

damage-lvs-swap: $(call gds_of,fsg_aoi21t_1)
	@rm -rf $(DG)/swap && mkdir -p $(DG)/swap
	@scripts/test/swap_pins.py $(LAYOUT_DIR)/fsg_aoi21t_1/fsg_aoi21t_1.cdl A C > $(DG)/swap/fsg_aoi21t_1.cdl
	@$(CHECK) --expect-fail LVS-0002 5-damage lvs-swap-A-C -- bash -c '$(call run_lvs,$<,$(DG)/swap/fsg_aoi21t_1.cdl,fsg_aoi21t_1,$(DG)/swap/lvs,$(<:.gds=.v))'

define spice_check
check-spice-$(1)/%: %/$$$$(notdir $$$$*).cdl
	@$$(CHECK) 4-spice-$(1) $$(notdir $$*) -- scripts/test/sim_check.py spice $$* $(1) $$(W)/spice-$(1)/$$(notdir $$*)

# Damage: A and C swapped in a copy of the AOI21-style cell's CDL must be caught by the ngspice check.
damage-swap-spice-$(1): $$(AOI21T)/fsg_aoi21t_1.cdl
	@mkdir -p $$(W)/damage-$(1)
	@scripts/test/swap_pins.py $$< A C > $$(W)/damage-$(1)/fsg_aoi21t_1.cdl
	@$$(CHECK) --expect-fail SIM-0001 5-damage swap-A-C-spice-$(1) -- scripts/test/sim_check.py spice \
	  $$(AOI21T) $(1) $$(W)/damage-$(1)/sim --cdl $$(W)/damage-$(1)/fsg_aoi21t_1.cdl
endef
$(foreach k,$(SIM_CORNERS),$(eval $(call spice_check,$(k))))

# After extraction: ngspice on the klayout-pex netlist applies every vector in sequence (each after one
# with the opposite output) at tt and ss; the levels, in order, must equal the Verilog model's under
# Icarus. The AOI21-style cell with its A and C labels swapped, and with an inner node's wire cut, must
# fail it.
define pex_check
check-pex-$(1)/%: $$$$(call kpex_of,$$$$*)
	@$$(CHECK) 10-pex-$(1) $$* -- scripts/test/sim_check.py extracted $$(dir $$<) $(1) $$(W)/pex-$(1)/$$* --netlist $$<

damage-pex-swap-$(1): $$(DG)/pex/swap/fsg_aoi21t_1.kpex.spice
	@$$(CHECK) --expect-fail SIM-0001 5-damage pex-swap-A-C-$(1) -- scripts/test/sim_check.py extracted \
	  $$(LAYOUT_DIR)/fsg_aoi21t_1 $(1) $$(W)/damage-pex-swap-$(1) --netlist $$<

damage-pex-cut-$(1): $$(DG)/pex/cut/fsg_aoi21t_1.kpex.spice
	@$$(CHECK) --expect-fail SIM-0001 5-damage pex-inner-node-cut-$(1) -- scripts/test/sim_check.py extracted \
	  $$(LAYOUT_DIR)/fsg_aoi21t_1 $(1) $$(W)/damage-pex-cut-$(1) --netlist $$<
endef
$(foreach k,$(SIM_CORNERS),$(eval $(call pex_check,$(k))))

$(DG)/pex/swap/fsg_aoi21t_1.gds: $(call gds_of,fsg_aoi21t_1) scripts/klayout/damage_gds.py
	@mkdir -p $(@D) && $(KLAYOUT_PY) scripts/klayout/damage_gds.py $< $@ swap-labels A:C

$(DG)/pex/cut/fsg_aoi21t_1.gds: $(call gds_of,fsg_aoi21t_1) scripts/klayout/damage_gds.py
	@mkdir -p $(@D) && $(KLAYOUT_PY) scripts/klayout/damage_gds.py $< $@ cut-inner -

# The committed Liberty files (those of the corners characterized so far): OpenSTA reads each without a
# warning and finds exactly the library's cells; per cell and corner, every arc is measured again at the
# fastest slew with the least load and the slowest with the largest, and the cell's pin capacitances and
# leakage too, and each value must print as the committed one (scripts/char/verify.py); OpenSTA's lookup
# of one arc gives the same, and between index values the simulation lands within 10 %.
check-liberty-read/%:
	@$(CHECK) 12-liberty read-$* -- scripts/char/liberty_read.sh $(call liberty_of,$*) "$(strip $(CELLS))"

check-liberty/%: $$(call kpex_of,$$(notdir $$*)) $(GOVERNOR) $(VACASK_MODELS)
	@$(CHECK) 12-liberty $(subst /,-,$*) -- scripts/char/verify.py $(CELLS_DIR)/$(notdir $*) $< $(patsubst %/,%,$(dir $*)) \
	  $(call liberty_of,$(patsubst %/,%,$(dir $*))) $(W)/liberty/$*

# Damage, at every corner: the re-simulation must catch a Liberty copy with one cell's fall delays halved,
# and the read check a Liberty file cut short (the cases with an input removed or garbled, and one corner
# of three damaged, are in scripts/test/gates/liberty-char.mk).
LIBERTY_DAMAGE_CORNER = $(firstword $(LIBERTY_CORNERS))
DL = $(W)/damage-liberty
damage-liberty-halved/%: $(call kpex_of,fsg_a211oi_1)
	@mkdir -p $(DL)/$*
	@scripts/test/damage_liberty.py $(call liberty_of,$*) fsg_a211oi_1 $(DL)/$*/halved.lib halve-fall
	@$(CHECK) --expect-fail CHR-0010 5-damage liberty-delay-halved-$* -- scripts/char/verify.py $(CELLS_DIR)/fsg_a211oi_1 $< \
	  $* $(DL)/$*/halved.lib $(DL)/$*/halved

damage-liberty-truncated/%:
	@mkdir -p $(DL)/$*
	@head -c 20000 $(call liberty_of,$*) > $(DL)/$*/truncated.lib
	@$(CHECK) --expect-fail LIB-0010 5-damage liberty-truncated-$* -- scripts/char/liberty_read.sh \
	  $(DL)/$*/truncated.lib "$(strip $(CELLS))"

# Yosys reads each committed Liberty file and ABC maps a small design with it beside the kit's file of the
# same corner, without a warning, using one of our cells; at every corner, a copy whose first cell's
# function names a pin the cell lacks must fail.
kit_liberty_of = $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$(call corner_name,$(1)).lib
YOSYS_DESIGN := tests/cases/liberty/aoi211.v
check-liberty-yosys/%:
	@$(CHECK) 12-liberty yosys-$* -- scripts/char/liberty_yosys.sh $(call liberty_of,$*) $(call kit_liberty_of,$*) \
	  $(YOSYS_DESIGN) $(W)/liberty-yosys/$*

damage-liberty-yosys-function/%:
	@mkdir -p $(DL)/$*
	@sed '0,/function : "\([^"]*\)";/s//function : "\1+Q9";/' $(call liberty_of,$*) > $(DL)/$*/function.lib
	@$(CHECK) --expect-fail LIB-0012 5-damage liberty-yosys-unknown-pin-$* -- scripts/char/liberty_yosys.sh \
	  $(DL)/$*/function.lib $(call kit_liberty_of,$*) $(YOSYS_DESIGN) $(W)/liberty-yosys/damage-$*

# Internal power as the kit books it: no negative energy anywhere, and power `when` groups where the timing
# has them. At every corner, a copy with one energy of one cell just below zero (-1e-6 pJ) and one whose
# power groups of one cell lost their `when` must fail.
check-liberty-power/%:
	@$(CHECK) 12-liberty power-$* -- scripts/char/liberty_power.py $(call liberty_of,$*)

define liberty_power_damage
damage-liberty-power-$(1)/%:
	@mkdir -p $$(DL)/$$*
	@scripts/test/damage_liberty.py $$(call liberty_of,$$*) fsg_a211oi_1 $$(DL)/$$*/power-$(1).lib $(2)
	@$$(CHECK) --expect-fail $(3) 5-damage liberty-power-$(1)-$$* -- scripts/char/liberty_power.py $$(DL)/$$*/power-$(1).lib
endef
$(eval $(call liberty_power_damage,negative,negative-power,LIB-0014))
$(eval $(call liberty_power_damage,when,drop-power-when,LIB-0015))

# Calibration (scripts/char/calibrate.py): the benches on the kit's own CDL of five cells at tt against the
# kit's Liberty; per entry type the median difference must stay within its bound. The measurement with
# one entry type's values scaled (scripts/test/damage_calibration.py, the others kept) so that its median
# lands at 0.9 of its bound (just inside) must pass, at 1.1 (just past) must fail, on each side of the
# kit's values, for each entry type.
$(CAL)/measured.json: $(CHAR_SOURCES) scripts/char/calibrate.py
	@rm -rf $(CAL)/work && mkdir -p $(CAL)
	@JOBS=$(CAL_JOBS) scripts/char/calibrate.py measure $(CAL)/work $@.tmp $(CAL_CELLS) > $(CAL)/measure.log 2>&1 || \
	  { cat $(CAL)/measure.log; rm -f $@.tmp; false; }
	@mv $@.tmp $@

check-calibration: $(CAL)/measured.json
	@$(CHECK) 12-liberty calibration -- scripts/char/calibrate.py compare $<

define cal_bound_check
check-calibration-bound/$(1)/$(2)/$(3): $$(CAL)/measured.json
	@scripts/test/damage_calibration.py shift $$< $$(CAL)/$(1)-$(2)-$(3).json $(1) $(3) $(if $(filter past,$(2)),1.1,0.9) > /dev/null
	@$$(CHECK) $(if $(filter past,$(2)),--expect-fail 'CHR-0040: $(1)' 5-damage,12-liberty) calibration-$(1)-$(2)-$(3) -- \
	  scripts/char/calibrate.py compare $$(CAL)/$(1)-$(2)-$(3).json
endef
$(foreach e,$(CAL_ENTRIES),$(foreach b,inside past,$(foreach d,high low,$(eval $(call cal_bound_check,$(e),$(b),$(d))))))

calibrate: ## the benches on the kit's own cells against its Liberty (reports/calibration.md)
	@$(MAKE) --no-print-directory $(CAL)/measured.json CAL_JOBS=$(NPROC)
	@scripts/char/calibrate.py compare $(CAL)/measured.json reports/calibration.md
	@echo "calibrate: wrote reports/calibration.md"
.PHONY: calibrate check-calibration

# Magic against klayout-pex, per cell: port-net capacitances and one arc per input (reports/extraction.md).
XCHECK := $(BUILD)/xcheck
$(XCHECK)/%.json: $$(call kpex_of,$$*) $$(call magic_of,$$*) scripts/pex/xcheck.py
	@mkdir -p $(@D)
	@scripts/pex/xcheck.py $(dir $<) $(call kpex_of,$*) $(call magic_of,$*) $(XCHECK)/$* $@ > $(XCHECK)/$*.log || \
	  { cat $(XCHECK)/$*.log; rm -f $@; false; }

# The reports run in a sub-make that knows the cell names (as `test` does).
area-report: library ## write reports/area.md (our widths next to the kit's, and the drive limits: widths and input capacitance)
	@$(MAKE) --no-print-directory -j$(NPROC) area-report-cells CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))" \
	  TEST_CELLS="$$($(TOOL) list $(addprefix --spec ,$(TEST_SPECS)))" REMADE_CELLS="$$($(TOOL) list --spec $(REMADE_SPEC))"

extraction-report: library ## write reports/extraction.md (Magic against klayout-pex per cell: delays and port capacitances)
	@$(MAKE) --no-print-directory -j$(NPROC) extraction-report-cells CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))" \
	  TEST_CELLS="$$($(TOOL) list $(addprefix --spec ,$(TEST_SPECS)))"

# The kit functions re-made at drives 1 and 2 (tests/cases/kit_remade.cells) beside the kit's cells.
KIT_PAIRS := inv_1 nand2_1 nor2_1 nand3_1 nor3_1 nand4_1 nor4_1 a21oi_1 a22oi_1 a221oi_1 o21ai_1 \
  nand2_2 nor2_2 nor3_2 nor4_2 a21oi_2
kit-compare: library ## write reports/kit-comparison.md (benches on kit cells vs the kit's Liberty; re-made cells vs the kit's)
	@$(MAKE) --no-print-directory -j$(NPROC) kit-compare-cells TEST_CELLS="$$($(TOOL) list $(addprefix --spec ,$(TEST_SPECS)))"

.PHONY: kit-compare kit-compare-cells
kit-compare-cells: $(foreach p,$(KIT_PAIRS),$(call kpex_of,fsg_$(p)))
	@scripts/report/kit_compare.py reports/kit-comparison.md $(BUILD)/kit-compare $(KIT_GDS) \
	  $(foreach p,$(KIT_PAIRS),sg13g2_$(p):$(LAYOUT_DIR)/fsg_$(p))
	@echo "kit-compare: wrote reports/kit-comparison.md"

layout-report: ## write reports/layout.md (Metal2 use; place-and-route, DRC and LVS time per cell) from the last `make test`
	@$(MAKE) --no-print-directory layout-report-cells CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))" \
	  TEST_CELLS="$$($(TOOL) list $(addprefix --spec ,$(TEST_SPECS)))"

.PHONY: area-report-cells layout-report-cells extraction-report-cells extraction-report
extraction-report-cells: $(foreach c,$(LAYOUT_CELLS),$(XCHECK)/$(c).json)
	@scripts/report/extraction_report.py reports/extraction.md $^
	@echo "extraction-report: wrote reports/extraction.md"

area-report-cells: $(foreach c,$(TEST_LAYOUT_CELLS),$(call gds_of,$(c))) $(foreach c,$(LIB_LAYOUT_CELLS) $(REMADE_CELLS),$(call kpex_of,$(c)))
	@$(TOOL) list $(addprefix --spec ,$(LIB_SPECS)) --kit-functions $(KIT_FUNCTIONS) --kit-match > $(BUILD)/kit/match.txt
	@$(TOOL) list $(addprefix --spec ,$(TEST_SPECS)) --kit-functions $(KIT_FUNCTIONS) --kit-match >> $(BUILD)/kit/match.txt
	@scripts/report/area_report.py reports/area.md $(BUILD)/kit/match.txt $(BUILD)/area-report \
	  $(foreach c,$(LIB_LAYOUT_CELLS) $(REMADE_CELLS),$(dir $(call gds_of,$(c))))
	@echo "area-report: wrote reports/area.md"

layout-report-cells:
	@scripts/report/layout_report.py reports/layout.md $(RESULTS) $(foreach c,$(LAYOUT_CELLS),$(dir $(call gds_of,$(c))))
	@echo "layout-report: wrote reports/layout.md"

# --- characterization and Liberty (explicit: hours of VACASK; the tests re-simulate samples) ----------
# Each arc (an input in one sensitizing state) is one job over the 7x7 index; a cell's job adds its input
# capacitances and leakage and gathers its arcs; the tool writes one Liberty file per corner from them.
arcs_of = $(shell scripts/char/characterize.py arcs $(CELLS_DIR)/$(1))

$(CHAR)/%.arc.json: $$(call kpex_of,$$(word 2,$$(subst /, ,$$*))) $(CHAR_SOURCES)
	@mkdir -p $(@D)
	@set -- $(subst /, ,$*); start=$$(date +%s.%N); \
	scripts/char/characterize.py arc $(CELLS_DIR)/$$2 $< $$1 $$3 $@ && \
	printf 'char     %-16s %-3s %-12s %6.1f s\n' $$2 $$1 $$3 $$(echo "$$(date +%s.%N) - $$start" | bc)

$(CHAR)/%.cell.json: $$(foreach a,$$(call arcs_of,$$(notdir $$*)),$(CHAR)/$$*/$$(a).arc.json) $(CHAR_SOURCES)
	@scripts/char/characterize.py cell $(CELLS_DIR)/$(notdir $*) $(call kpex_of,$(notdir $*)) $(patsubst %/,%,$(dir $*)) $@ $(filter %.arc.json,$^)

liberty: library ## characterize every cell at tt, ss and ff into liberty/ (long: every arc's 7x7 on VACASK)
	@$(MAKE) --no-print-directory -j$(NPROC) liberty-files CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))"

liberty-%: library ## characterize one corner only, e.g. make liberty-tt
	@$(MAKE) --no-print-directory -j$(NPROC) $(call liberty_of,$*) CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))"

.PHONY: liberty liberty-files char-time-report
liberty-files: $(foreach k,$(LIB_CORNERS),$(call liberty_of,$(k)))

$(LIBERTY_DIR)/fitsize_sg13g2_%.lib: $$(foreach c,$$(CELLS),$(CHAR)/$$(CORNER_OF_$$*)/$$(c).cell.json) $(TOOL)
	@mkdir -p $(@D)
	@$(TOOL) liberty --tech $(TECH) $(addprefix --spec ,$(LIB_SPECS)) --corner $(CORNER_OF_$*) \
	  --library fitsize_sg13g2_$* --layout-dir $(CELLS_DIR) --out $@ $(filter %.cell.json,$^)
	@echo "liberty: wrote $@"
$(foreach k,$(LIB_CORNERS),$(eval CORNER_OF_$(call corner_name,$(k)) := $(k)))

char-time-report: ## write reports/characterization-time.md (CPU seconds per cell and corner) after `make liberty`
	@scripts/report/char_time.py reports/characterization-time.md $(CHAR) $(LIB_CORNERS) -- \
	  $$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))
	@echo "char-time-report: wrote reports/characterization-time.md"

# --- the resize loop (explicit: each candidate is laid out, extracted and measured) ------------------
# Per cell: reports/resize/NAME.md (every candidate) and its choice; cells/resize.json gathers the
# choices, and `make` then builds every cell with them. Drive 1 first, gathered, then the drives above
# it, whose loops start from their family's drive-1 choice.
resize: tool $(KIT_FUNCTIONS) ## run the resize loop of every library cell and re-made kit function into cells/resize.json and reports/resize/ (long)
	@$(MAKE) --no-print-directory -j$(NPROC) resize-all CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)) | grep '_1$$')" \
	  REMADE_CELLS="$$($(TOOL) list --spec $(REMADE_SPEC) | grep '_1$$')"
	@$(MAKE) --no-print-directory -j$(NPROC) resize-all CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)) | grep -v '_1$$')" \
	  REMADE_CELLS="$$($(TOOL) list --spec $(REMADE_SPEC) | grep -v '_1$$')"

resize-%: tool $(KIT_FUNCTIONS) ## the resize loop of one library cell, e.g. make resize-fsg_a211oi_1 (then make resize-gather)
	@$(MAKE) --no-print-directory $(BUILD)/resize/lib/$*.json

.PHONY: resize resize-all resize-gather
resize-all: $(foreach c,$(CELLS),$(BUILD)/resize/lib/$(c).json) $(foreach c,$(REMADE_CELLS),$(BUILD)/resize/remade/$(c).json)
	@$(MAKE) --no-print-directory resize-gather

resize-gather: ## gather the resize choices in build/resize/ into cells/resize.json
	@scripts/opt/gather.py cells/resize.json reports/resize $(BUILD)/resize/lib $(BUILD)/resize/remade
	@echo "resize: wrote cells/resize.json and reports/resize/"

# The unit of the input-capacitance bound: the kit's x1 inverter extracted and measured on the same bench.
CAP_UNIT := $(BUILD)/resize/cap-unit.txt
$(CAP_UNIT): scripts/opt/cap_unit.py scripts/char/characterize.py $(TECH)/tech.json $(GOVERNOR)
	@mkdir -p $(@D)
	@scripts/opt/cap_unit.py $(BUILD)/resize/cap-unit > $@.tmp && mv $@.tmp $@

# Sizes from scratch (the switch model) on every run, whatever the committed choices hold. Two arcs at a
# time per cell: the cells with most arcs, which finish last, then use two cores.
resize_recipe = @mkdir -p $(@D) && start=$$(date +%s.%N); JOBS=2 $(TOOL) resize --tech $(TECH) $(addprefix --spec ,$(1)) \
	  $(addprefix --resize ,$(RESIZE)) --cell $* --cap-unit $$(cat $(CAP_UNIT)) --out $(@D) --evaluator "scripts/opt/evaluate.py --tool $(TOOL) \
	  $(2) --work $(@D)/$* $(addprefix --spec ,$(1)) $*" 2> $(@D)/$*.log && \
	printf 'resize   %-16s %6.1f s, %d candidates\n' $* $$(echo "$$(date +%s.%N) - $$start" | bc) $$(grep -c '^resize ' $(@D)/$*.log)
$(BUILD)/resize/lib/%.json: $(TOOL) $(LIB_SPECS) scripts/opt/evaluate.py scripts/char/characterize.py $(CAP_UNIT)
	$(call resize_recipe,$(LIB_SPECS),--kit-functions $(KIT_FUNCTIONS))
$(BUILD)/resize/remade/%.json: $(TOOL) $(REMADE_SPEC) scripts/opt/evaluate.py scripts/char/characterize.py $(CAP_UNIT)
	$(call resize_recipe,$(REMADE_SPEC),)

# --- the characterization benchmark: VACASK against ngspice and the reference, side by side ----------
# One arc per cell at every corner (scripts/char/bench.py arc), measured by each mode as separate jobs, an
# arc's three jobs one after the other: the modes share the machine alike (CPU seconds on it grow with
# its load: one arc took up to 1.46 times its seconds alone with eight copies on eight cores), as they
# would not if one mode ran after another.
BENCH := $(BUILD)/char-bench
BENCH_MODES := vacask edge fine
char-bench: library ## one arc per cell at every corner on VACASK, on ngspice and by a fine reference: CPU ratio and largest differences (reports/char-bench.md)
	@$(MAKE) --no-print-directory -j$(NPROC) char-bench-report CELLS="$$($(TOOL) list $(addprefix --spec ,$(LIB_SPECS)))"

.PHONY: char-bench char-bench-report
char-bench-report: $(foreach k,$(LIB_CORNERS),$(foreach c,$(CELLS),$(foreach m,$(BENCH_MODES),$(BENCH)/$(m)/$(k)/$(c).arc.json)))
	@scripts/char/bench.py compare reports/char-bench.md $(BENCH)/fine $(BENCH)/edge $(BENCH)/vacask

# Where an arc's time goes, on a small and a large cell (reports/characterization-profile.md).
PROFILE_CELLS := fsg_nand2_4 fsg_o222ai_2
char-profile: library $(GOVERNOR) ## profile one arc of a small and a large cell in both modes (reports/characterization-profile.md)
	@rm -rf $(BUILD)/char-profile
	@scripts/char/profile.py reports/characterization-profile.md $(BUILD)/char-profile tt $(addprefix $(CELLS_DIR)/,$(PROFILE_CELLS))
.PHONY: char-profile

# $* is MODE/CORNER/CELL.
$(BENCH)/%.arc.json: $$(call kpex_of,$$(notdir $$*)) $(CHAR_SOURCES)
	@mkdir -p $(@D)
	@set -- $(subst /, ,$*); start=$$(date +%s.%N); arc=$$(scripts/char/bench.py arc $(CELLS_DIR)/$$3) && \
	scripts/char/characterize.py arc $(CELLS_DIR)/$$3 $< $$2 $$arc $@ --mode $$1 && \
	printf 'bench    %-7s %-16s %-3s %-12s %6.1f s\n' $$1 $$3 $$2 $$arc $$(echo "$$(date +%s.%N) - $$start" | bc)

# A release is tagged only when NOT_YET_MET.md holds no row; a missing list, or one without its header
# row (cut short, or another file), cannot show that.
NOT_YET_MET ?= NOT_YET_MET.md
release: ## tag the release VERSION (e.g. make release VERSION=0.1) once NOT_YET_MET.md is empty
	@test -n "$(VERSION)" || { echo "REL-0001: give the version: make release VERSION=..."; false; }
	@test -f $(NOT_YET_MET) || { echo "REL-0003: $(NOT_YET_MET) is missing: no release without the list"; false; }
	@grep -qE '^\| *figure *\| *now *\| *wanted *\| *issue *\| *$$' $(NOT_YET_MET) || \
	  { echo "REL-0004: $(NOT_YET_MET) has no header row | figure | now | wanted | issue |: no release"; false; }
	@rows=$$(grep '^|' $(NOT_YET_MET) | grep -vcE '^\| *figure *\||^\|[-|]+\|$$'); \
	if [ "$$rows" != 0 ]; then echo "REL-0002: $(NOT_YET_MET) still lists $$rows figures: no release"; false; fi
	@git tag -a v$(VERSION) -m "fitsize-gates $(VERSION)" && echo "release: tagged v$(VERSION)"
.PHONY: release

golden: ron ## regenerate committed data (the R_on table) on purpose

clean: ## remove build/
	rm -rf $(BUILD)

# Each gate's cases with its input removed, garbled, or one item of many failing: one file per gate
# (scripts/test/gates/), each adding its targets to CHECK_TARGETS.
include $(sort $(wildcard scripts/test/gates/*.mk))
# What `make test` runs, expanded once here, after every makefile has added its checks, where make
# expands the rule's prerequisites: the list that no_skips.py checks is the list that runs.
CHECKS_RUN := $(CHECK_TARGETS)
checks: $(CHECKS_RUN) check-no-skips
