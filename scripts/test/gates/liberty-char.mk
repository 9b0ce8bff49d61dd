# The Liberty checks (read, re-simulation, Yosys, power), the calibration, the step governor and the
# benchmark's comparison: each with its input removed and garbled, and one item of many failing alone.
# This file's name matches the Makefile's `liberty-%: library` (make liberty-tt): its own rule keeps make
# from remaking it by that one (the whole library, and each sub-make again) when it reads its makefiles.
scripts/test/gates/liberty-char.mk: ;

# The Liberty damage of one cell damages this one (the re-simulation's netlist is its extraction).
LIBERTY_DAMAGE_CELL := fsg_a211oi_1
# A cell beside it, whose checks over the same damaged file must pass.
LIBERTY_NEIGHBOUR_CELL := fsg_a31oi_1
# A Liberty file or netlist that is not there.
ABSENT = $(W)/absent/$(1)

# --- Liberty read (scripts/char/liberty_read.sh) ---------------------------------------------------
damage-liberty-read-missing:
	@$(CHECK) --expect-fail LIB-0016 5-damage liberty-read-missing -- scripts/char/liberty_read.sh \
	  $(call ABSENT,fitsize.lib) "$(strip $(CELLS))"

damage-liberty-read-garbled:
	@mkdir -p $(DL)
	@scripts/test/damage_liberty.py $(call liberty_of,$(LIBERTY_DAMAGE_CORNER)) $(LIBERTY_DAMAGE_CELL) $(DL)/read-garbled.lib garble
	@$(CHECK) --expect-fail LIB-0010 5-damage liberty-read-garbled -- scripts/char/liberty_read.sh \
	  $(DL)/read-garbled.lib "$(strip $(CELLS))"

# No cell to look for: the file's cells would be compared with nothing.
damage-liberty-read-no-cells-given:
	@$(CHECK) --expect-fail LIB-0017 5-damage liberty-read-no-cells-given -- scripts/char/liberty_read.sh \
	  $(call liberty_of,$(LIBERTY_DAMAGE_CORNER)) ""

# One corner of three: the committed files copied, the middle corner's without one cell; the read checks
# of every corner run through their own rule over the copies, and the one damaged corner must fail.
LIBERTY_ONE_CORNER = $(word 2,$(LIBERTY_CORNERS))
damage-liberty-read-one-corner:
	@rm -rf $(DL)/corners && mkdir -p $(DL)/corners
	@cp $(foreach k,$(LIBERTY_CORNERS),$(call liberty_of,$(k))) $(DL)/corners/
	@scripts/test/damage_liberty.py $(call liberty_of,$(LIBERTY_ONE_CORNER)) $(LIBERTY_DAMAGE_CELL) \
	  $(DL)/corners/$(notdir $(call liberty_of,$(LIBERTY_ONE_CORNER))) drop-cell
	@$(CHECK) --expect-fail LIB-0011 5-damage liberty-read-one-corner -- $(MAKE) --no-print-directory -k \
	  CHECK=scripts/test/run_plain.sh LIBERTY_DIR=$(DL)/corners $(foreach k,$(LIBERTY_CORNERS),check-liberty-read/$(k))

# --- re-simulation (scripts/char/verify.py) ---------------------------------------------------------
# $(call resim,CELLDIR,NETLIST,LIBERTY,WORK): the re-simulation of the damage cell at the damage corner.
resim = scripts/char/verify.py $(1) $(2) $(LIBERTY_DAMAGE_CORNER) $(3) $(DL)/$(4)
RESIM_CELL = $(CELLS_DIR)/$(LIBERTY_DAMAGE_CELL)
RESIM_LIB = $(call liberty_of,$(LIBERTY_DAMAGE_CORNER))

damage-liberty-resim-no-cell: $(call kpex_of,$(LIBERTY_DAMAGE_CELL))
	@$(CHECK) --expect-fail CHR-0014 5-damage liberty-resim-no-cell -- \
	  $(call resim,$(call ABSENT,$(LIBERTY_DAMAGE_CELL)),$(call kpex_of,$(LIBERTY_DAMAGE_CELL)),$(RESIM_LIB),resim-no-cell)

damage-liberty-resim-no-netlist: $(call kpex_of,$(LIBERTY_DAMAGE_CELL))
	@$(CHECK) --expect-fail CHR-0015 5-damage liberty-resim-no-netlist -- \
	  $(call resim,$(RESIM_CELL),$(call ABSENT,$(LIBERTY_DAMAGE_CELL).kpex.spice),$(RESIM_LIB),resim-no-netlist)

damage-liberty-resim-no-liberty: $(call kpex_of,$(LIBERTY_DAMAGE_CELL))
	@$(CHECK) --expect-fail CHR-0016 5-damage liberty-resim-no-liberty -- \
	  $(call resim,$(RESIM_CELL),$<,$(call ABSENT,fitsize.lib),resim-no-liberty)

# The Liberty file cut short in the middle of the re-simulated cell's group.
damage-liberty-resim-cut: $(call kpex_of,$(LIBERTY_DAMAGE_CELL))
	@mkdir -p $(DL)
	@scripts/test/damage_liberty.py $(RESIM_LIB) $(LIBERTY_DAMAGE_CELL) $(DL)/resim-cut.lib cut-in-cell
	@$(CHECK) --expect-fail CHR-0017 5-damage liberty-resim-cut -- $(call resim,$(RESIM_CELL),$<,$(DL)/resim-cut.lib,resim-cut)

# The extracted netlist with a line that does not parse after its .SUBCKT line.
damage-liberty-resim-netlist-garbled: $(call kpex_of,$(LIBERTY_DAMAGE_CELL))
	@mkdir -p $(DL)
	@sed '/^\.SUBCKT/a this line does not parse' $< > $(DL)/resim-garbled.spice
	@$(CHECK) --expect-fail CHR-0018 5-damage liberty-resim-netlist-garbled -- \
	  $(call resim,$(RESIM_CELL),$(DL)/resim-garbled.spice,$(RESIM_LIB),resim-netlist-garbled)

# The least change the regeneration check must see: one value at a checked point one unit up in its last
# printed digit. One arc of one cell wrong (its timing tables 1 % up) while every other arc and cell is
# right: that cell's check fails, another cell's over the same file passes. A group the check looks up
# missing (the internal_power groups without their `when`) is no pass either.
damage-liberty-last-digit damage-liberty-one-arc check-liberty-one-arc-neighbour damage-liberty-resim-group-missing: \
  $(call kpex_of,$(LIBERTY_DAMAGE_CELL)) $(call kpex_of,$(LIBERTY_NEIGHBOUR_CELL))
damage-liberty-last-digit damage-liberty-one-arc: damage-liberty-%:
	@mkdir -p $(DL) && scripts/test/damage_liberty.py $(RESIM_LIB) $(LIBERTY_DAMAGE_CELL) $(DL)/$*.lib $*
	@$(CHECK) --expect-fail CHR-0011 5-damage liberty-$* -- \
	  $(call resim,$(RESIM_CELL),$(call kpex_of,$(LIBERTY_DAMAGE_CELL)),$(DL)/$*.lib,$*)
check-liberty-one-arc-neighbour:
	@mkdir -p $(DL) && scripts/test/damage_liberty.py $(RESIM_LIB) $(LIBERTY_DAMAGE_CELL) $(DL)/one-arc-neighbour.lib one-arc
	@$(CHECK) 12-liberty one-arc-neighbour -- $(call resim,$(CELLS_DIR)/$(LIBERTY_NEIGHBOUR_CELL),\
	  $(call kpex_of,$(LIBERTY_NEIGHBOUR_CELL)),$(DL)/one-arc-neighbour.lib,one-arc-neighbour)
damage-liberty-resim-group-missing:
	@mkdir -p $(DL) && scripts/test/damage_liberty.py $(RESIM_LIB) $(LIBERTY_DAMAGE_CELL) $(DL)/group-missing.lib drop-power-when
	@$(CHECK) --expect-fail CHR-0027 5-damage liberty-resim-group-missing -- \
	  $(call resim,$(RESIM_CELL),$(call kpex_of,$(LIBERTY_DAMAGE_CELL)),$(DL)/group-missing.lib,group-missing)
CHECK_TARGETS += damage-liberty-last-digit damage-liberty-one-arc check-liberty-one-arc-neighbour damage-liberty-resim-group-missing
.PHONY: damage-liberty-last-digit damage-liberty-one-arc check-liberty-one-arc-neighbour damage-liberty-resim-group-missing

# The cell's R and C reach VACASK as one Verilog-A module, compiled for each bench (scripts/lib/vacask.py).
# Planted bugs in its writer (tests/patches/vacask-NAME.patch), each run from a patched copy of the scripts
# beside the tree's build/ and tech/: a module that does not compile (VAC-0006, nothing measured); the
# compiler not found (VAC-0001); and every capacitance of the module 1 % low, which the re-simulation of
# the committed Liberty must see (CHR-0011).
NETWORK_DAMAGES := damage-liberty-resim-network-garbled damage-liberty-resim-no-openvaf damage-liberty-resim-network-capacitance
damage-liberty-resim-network-garbled: NETWORK_EXPECT := VAC-0006
damage-liberty-resim-no-openvaf: NETWORK_EXPECT := VAC-0001
damage-liberty-resim-network-capacitance: NETWORK_EXPECT := CHR-0011
$(NETWORK_DAMAGES): damage-liberty-resim-%: $(call kpex_of,$(LIBERTY_DAMAGE_CELL)) $(GOVERNOR) $(VACASK_MODELS)
	@scripts/test/patched.sh tests/patches/vacask-$*.patch $(DL)/$* && ln -s $(CURDIR)/tech $(CURDIR)/$(BUILD) $(DL)/$*/
	@$(CHECK) --expect-fail $(NETWORK_EXPECT) 5-damage liberty-resim-$* -- $(DL)/$*/scripts/char/verify.py \
	  $(RESIM_CELL) $< $(LIBERTY_DAMAGE_CORNER) $(RESIM_LIB) $(DL)/$*/resim
CHECK_TARGETS += $(NETWORK_DAMAGES)
.PHONY: $(NETWORK_DAMAGES)

# --- Yosys and ABC (scripts/char/liberty_yosys.sh) --------------------------------------------------
yosys_check = scripts/char/liberty_yosys.sh $(1) $(call kit_liberty_of,$(LIBERTY_DAMAGE_CORNER)) $(YOSYS_DESIGN) \
  $(W)/liberty-yosys/$(2)

damage-liberty-yosys-missing:
	@$(CHECK) --expect-fail LIB-0016 5-damage liberty-yosys-missing -- $(call yosys_check,$(call ABSENT,fitsize.lib),missing)

damage-liberty-yosys-garbled:
	@mkdir -p $(DL)
	@scripts/test/damage_liberty.py $(RESIM_LIB) $(LIBERTY_DAMAGE_CELL) $(DL)/yosys-garbled.lib garble
	@$(CHECK) --expect-fail LIB-0020 5-damage liberty-yosys-garbled -- $(call yosys_check,$(DL)/yosys-garbled.lib,garbled)

# --- internal power (scripts/char/liberty_power.py) -------------------------------------------------
damage-liberty-power-missing:
	@$(CHECK) --expect-fail LIB-0016 5-damage liberty-power-missing -- scripts/char/liberty_power.py $(call ABSENT,fitsize.lib)

damage-liberty-power-garbled:
	@mkdir -p $(DL)
	@scripts/test/damage_liberty.py $(RESIM_LIB) $(LIBERTY_DAMAGE_CELL) $(DL)/power-garbled.lib garble
	@$(CHECK) --expect-fail LIB-0019 5-damage liberty-power-garbled -- scripts/char/liberty_power.py $(DL)/power-garbled.lib

# Every cell's group removed (each starts at `  cell (` and ends at the next `  }`): a library of no cell.
damage-liberty-power-no-cells:
	@mkdir -p $(DL)
	@sed '/^  cell (/,/^  }$$/d' $(RESIM_LIB) > $(DL)/power-no-cells.lib
	@$(CHECK) --expect-fail LIB-0018 5-damage liberty-power-no-cells -- scripts/char/liberty_power.py $(DL)/power-no-cells.lib

CHECK_TARGETS += damage-liberty-read-missing damage-liberty-read-garbled damage-liberty-read-no-cells-given \
        damage-liberty-read-one-corner damage-liberty-resim-no-cell damage-liberty-resim-no-netlist \
        damage-liberty-resim-no-liberty damage-liberty-resim-cut damage-liberty-resim-netlist-garbled \
        damage-liberty-yosys-missing damage-liberty-yosys-garbled \
        damage-liberty-power-missing damage-liberty-power-garbled damage-liberty-power-no-cells
.PHONY: damage-liberty-read-missing damage-liberty-read-garbled damage-liberty-read-no-cells-given \
        damage-liberty-read-one-corner damage-liberty-resim-no-cell damage-liberty-resim-no-netlist \
        damage-liberty-resim-no-liberty damage-liberty-resim-cut damage-liberty-resim-netlist-garbled \
        damage-liberty-yosys-missing damage-liberty-yosys-garbled \
        damage-liberty-power-missing damage-liberty-power-garbled damage-liberty-power-no-cells

# --- calibration (scripts/char/calibrate.py compare) ------------------------------------------------
# The measurement missing, cut short (not JSON), and without one entry type's values (each in turn).
damage-calibration-missing:
	@$(CHECK) --expect-fail CHR-0042 5-damage calibration-missing -- scripts/char/calibrate.py compare $(call ABSENT,measured.json)

CAL_DAMAGE = $(W)/calibration-damage
damage-calibration-truncated: $(CAL)/measured.json
	@mkdir -p $(CAL_DAMAGE) && $(call half_of,$<) > $(CAL_DAMAGE)/truncated.json
	@$(CHECK) --expect-fail CHR-0043 5-damage calibration-truncated -- scripts/char/calibrate.py compare $(CAL_DAMAGE)/truncated.json

CAL_DROPPED := $(foreach e,$(CAL_ENTRIES),damage-calibration-no-$(e))
$(CAL_DROPPED): damage-calibration-no-%: $(CAL)/measured.json
	@mkdir -p $(CAL_DAMAGE) && scripts/test/damage_calibration.py drop $< $(CAL_DAMAGE)/no-$*.json $*
	@$(CHECK) --expect-fail 'CHR-0044: $*' 5-damage calibration-no-$* -- scripts/char/calibrate.py compare $(CAL_DAMAGE)/no-$*.json

CHECK_TARGETS += damage-calibration-missing damage-calibration-truncated $(CAL_DROPPED)
.PHONY: damage-calibration-missing damage-calibration-truncated $(CAL_DROPPED)

# --- step governor (scripts/char/stepgov_check.py) --------------------------------------------------
# Planted bugs in the governor (tests/patches/stepgov-NAME.patch), each compiled from a patched copy of
# its source as the build compiles it: every step bounded by the coarse value; every step 1 % past its
# bound; each window alone 1 % past its bound (the output's two, the input's ramps), the others keeping
# their own; the steps outside the windows as fine as the second window's. The VACASK run of each
# damaged governor fails alike (its lines follow ngspice's).
# $(call stepgov_damage,NAME,EXPECTED)
define stepgov_damage
damage-stepgov-$(1): tests/patches/stepgov-$(1).patch scripts/spice/fsg_stepgov.va $$(VACASK_MODELS)
	@scripts/test/patched.sh $$< $$(W)/damage-stepgov-$(1)
	@openvaf $$(W)/damage-stepgov-$(1)/scripts/spice/fsg_stepgov.va -o $$(W)/damage-stepgov-$(1)/stepgov.osdi \
	  > $$(W)/damage-stepgov-$(1)/openvaf.log 2>&1
	@$$(CHECK) --expect-fail '$(2)' 5-damage step-governor-$(1) -- scripts/char/stepgov_check.py \
	  $$(W)/damage-stepgov-$(1)/stepgov.osdi $$(W)/damage-stepgov-$(1)/run
endef
$(eval $(call stepgov_damage,coarse,CHR-0030))
$(eval $(call stepgov_damage,past,CHR-0030))
$(eval $(call stepgov_damage,first-window,CHR-0030: ngspice: first window))
$(eval $(call stepgov_damage,second-window,CHR-0030: ngspice: second window))
$(eval $(call stepgov_damage,ramp-window,CHR-0030: ngspice: first ramp window))
$(eval $(call stepgov_damage,fine-outside,CHR-0030: ngspice: no step outside the windows))

# The governor's library missing, cut to half (a library the loader cannot map), and a text file.
damage-stepgov-missing:
	@$(CHECK) --expect-fail CHR-0032 5-damage step-governor-missing -- scripts/char/stepgov_check.py \
	  $(call ABSENT,fsg_stepgov.osdi) $(W)/$@/run

damage-stepgov-truncated: $(GOVERNOR)
	@rm -rf $(W)/$@ && mkdir -p $(W)/$@ && $(call half_of,$<) > $(W)/$@/stepgov.osdi
	@$(CHECK) --expect-fail CHR-0033 5-damage step-governor-truncated -- scripts/char/stepgov_check.py \
	  $(W)/$@/stepgov.osdi $(W)/$@/run

damage-stepgov-not-osdi:
	@rm -rf $(W)/$@ && mkdir -p $(W)/$@ && echo 'not a library' > $(W)/$@/stepgov.osdi
	@$(CHECK) --expect-fail CHR-0033 5-damage step-governor-not-osdi -- scripts/char/stepgov_check.py \
	  $(W)/$@/stepgov.osdi $(W)/$@/run

STEPGOV_DAMAGES := damage-stepgov-first-window damage-stepgov-second-window damage-stepgov-ramp-window damage-stepgov-fine-outside \
        damage-stepgov-missing damage-stepgov-truncated damage-stepgov-not-osdi
CHECK_TARGETS += $(STEPGOV_DAMAGES)
.PHONY: $(STEPGOV_DAMAGES)

# --- benchmark comparison (scripts/char/bench.py compare) on a copy of its fixture ------------------
# $(call bench_copy,NAME): a fresh copy of the fixture in $(W)/bench-damage/NAME.
bench_copy = rm -rf $(W)/bench-damage/$(1) && mkdir -p $(W)/bench-damage && cp -r $(BENCH_CASE) $(W)/bench-damage/$(1)
bench_compare = scripts/char/bench.py compare $(W)/bench-damage/$(1)/report.md \
  $(foreach m,fine ngspice vacask,$(W)/bench-damage/$(1)/$(m))

# A mode's folder removed, and the CPU seconds of one mode's arc removed.
damage-bench-no-mode:
	@$(call bench_copy,no-mode) && rm -r $(W)/bench-damage/no-mode/vacask
	@$(CHECK) --expect-fail CHR-0022 5-damage bench-no-mode -- $(call bench_compare,no-mode)

damage-bench-no-cpu:
	@$(call bench_copy,no-cpu) && rm $(W)/bench-damage/no-cpu/ngspice/*/*.cpu
	@$(CHECK) --expect-fail CHR-0023 5-damage bench-no-cpu -- $(call bench_compare,no-cpu)

# The reference's arc file cut to half, and the new mode's arc without a point.
damage-bench-truncated:
	@$(call bench_copy,truncated)
	@for f in $(W)/bench-damage/truncated/fine/*/*.arc.json; do $(call half_of,$$f) > $$f.half && \
	  mv $$f.half $$f; done
	@$(CHECK) --expect-fail CHR-0024 5-damage bench-truncated -- $(call bench_compare,truncated)

damage-bench-no-points:
	@$(call bench_copy,no-points)
	@scripts/test/damage_bench.py no-points $(BENCH_CASE)/vacask $(W)/bench-damage/no-points/vacask
	@$(CHECK) --expect-fail CHR-0024 5-damage bench-no-points -- $(call bench_compare,no-points)

# A reference value of 0, of which no difference can be a share: a delay, and both energies of a point.
damage-bench-zero-delay damage-bench-zero-energy: damage-bench-zero-%:
	@$(call bench_copy,zero-$*)
	@scripts/test/damage_bench.py zero $(BENCH_CASE)/fine $(W)/bench-damage/zero-$*/fine $(if $(filter delay,$*),cell_rise,rise_energy)
	@$(CHECK) --expect-fail CHR-0025 5-damage bench-zero-$* -- $(call bench_compare,zero-$*)

# The CPU ratio, ngspice over VACASK, at its required 2.5 (passes) and just under it (fails): ngspice's
# seconds set against VACASK's 1.00 of the fixture.
check-bench-ratio-at-bound: RATIO_CPU := 2.50
damage-bench-ratio-under: RATIO_CPU := 2.49
check-bench-ratio-at-bound damage-bench-ratio-under:
	@$(call bench_copy,$@) && for f in $(W)/bench-damage/$@/ngspice/*/*.cpu; do echo $(RATIO_CPU) > $$f; done
	@$(CHECK) $(if $(filter damage-%,$@),--expect-fail CHR-0026 5-damage,13-char-bench) bench-$(patsubst check-bench-%,%,$(patsubst damage-bench-%,%,$@)) -- \
	  $(call bench_compare,$@)

BENCH_DAMAGES := damage-bench-no-mode damage-bench-no-cpu damage-bench-truncated damage-bench-no-points \
  damage-bench-zero-delay damage-bench-zero-energy check-bench-ratio-at-bound damage-bench-ratio-under
CHECK_TARGETS += $(BENCH_DAMAGES)
.PHONY: $(BENCH_DAMAGES)
