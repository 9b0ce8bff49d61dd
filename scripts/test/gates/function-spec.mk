# The spec and function gates: bad specs, kit duplicates, the unit tests, the R_on table, determinism,
# the Verilog model, ngspice on the CDL and after extraction. Each with its input removed and garbled,
# and one item of many failing alone.
FS := $(W)/function-spec
FS_BAD_SPECS = scripts/test/bad_specs.sh $(TOOL) $(KIT_FUNCTIONS)
# $(call fs_bad_copy,DIR): a fresh copy of tests/cases/bad in DIR, to plant one fault in.
fs_bad_copy = rm -rf $(1) && mkdir -p $(dir $(1)) && cp -r tests/cases/bad $(1)

# --- bad specs ------------------------------------------------------------------------------------
FS_BAD := none header-removed header-garbled accepted wrong-line wrong-id rest-refused output-written
damage-bad-specs-none:
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@/cases
	@$(CHECK) --expect-fail TST-0070 5-damage bad-specs-none -- $(FS_BAD_SPECS) $(FS)/$@/cases $(FS)/$@/run

# syntax.cells without its header, and with its header cut short (no line).
damage-bad-specs-header-removed damage-bad-specs-header-garbled:
	@$(call fs_bad_copy,$(FS)/$@/cases)
	@sed -i $(if $(filter %removed,$@),'/^# expect:/d','s/^\(# expect: LOG-0001\) 3$$/\1/') $(FS)/$@/cases/syntax.cells
	@$(CHECK) --expect-fail 'TST-0071: $(FS)/$@/cases/syntax.cells' 5-damage $(patsubst damage-%,%,$@) -- \
	  $(FS_BAD_SPECS) $(FS)/$@/cases $(FS)/$@/run

# One good spec among the bad ones, claiming to be bad: the tool accepts it.
damage-bad-specs-accepted:
	@$(call fs_bad_copy,$(FS)/$@/cases)
	@printf '# expect: LOG-0001 2\nnand3 drives 2 : Y = !(A & B & C)\n' > $(FS)/$@/cases/good.cells
	@$(CHECK) --expect-fail 'TST-0072: $(FS)/$@/cases/good.cells' 5-damage bad-specs-accepted -- \
	  $(FS_BAD_SPECS) $(FS)/$@/cases $(FS)/$@/run

# One header naming another line, one another ID: the tool refuses the spec, but not as expected.
damage-bad-specs-wrong-line damage-bad-specs-wrong-id:
	@$(call fs_bad_copy,$(FS)/$@/cases)
	@sed -i $(if $(filter %line,$@),'s/^\(# expect: LOG-0001\) 3$$/\1 2/','s/^# expect: LOG-0001 3$$/# expect: LOG-0003 3/') \
	  $(FS)/$@/cases/syntax.cells
	@$(CHECK) --expect-fail 'TST-0073: $(FS)/$@/cases/syntax.cells' 5-damage $(patsubst damage-%,%,$@) -- \
	  $(FS_BAD_SPECS) $(FS)/$@/cases $(FS)/$@/run

# A second bad family (a NAND5) after the good ones of a case: without its named line the case is still
# refused, so it does not isolate one bad family.
damage-bad-specs-rest-refused:
	@$(call fs_bad_copy,$(FS)/$@/cases)
	@echo 'nand5 drives 1 : Y = !(A & B & C & D & E)' >> $(FS)/$@/cases/deep_stack_among_good.cells
	@$(CHECK) --expect-fail 'TST-0075: $(FS)/$@/cases/deep_stack_among_good.cells' 5-damage bad-specs-rest-refused -- \
	  $(FS_BAD_SPECS) $(FS)/$@/cases $(FS)/$@/run

# --- kit duplicates (the kit's function list) -------------------------------------------------------
FS_KIT_LIST = $(TOOL) list $(addprefix --spec ,$(LIB_SPECS)) --kit-functions
damage-kit-list-missing:
	@$(CHECK) --expect-fail KIT-0002 5-damage kit-list-missing -- $(FS_KIT_LIST) $(FS)/$@/functions.txt

damage-kit-list-empty:
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && : > $(FS)/$@/functions.txt
	@$(CHECK) --expect-fail KIT-0003 5-damage kit-list-empty -- $(FS_KIT_LIST) $(FS)/$@/functions.txt

# The list cut short inside its fourth line's function (before its last ')').
damage-kit-list-cut: $(KIT_FUNCTIONS)
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && head -n 4 $< | sed '4s/.$$//' > $(FS)/$@/functions.txt
	@$(CHECK) --expect-fail "LOG-0001: missing ')'" 5-damage kit-list-cut -- $(FS_KIT_LIST) $(FS)/$@/functions.txt

# The list cut at the end of its tenth line: every line parses, and only its missing last line tells.
damage-kit-list-short: $(KIT_FUNCTIONS)
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && head -n 10 $< > $(FS)/$@/functions.txt
	@$(CHECK) --expect-fail KIT-0004 5-damage kit-list-short -- $(FS_KIT_LIST) $(FS)/$@/functions.txt

# The library's specs and one spec more holding one kit function: that one cell alone is refused.
damage-kit-duplicate-one: $(KIT_FUNCTIONS)
	@$(CHECK) --expect-fail "LOG-0030: fsg_mynand_1 has the function and drive of the kit's sg13g2_nand2_1" 5-damage \
	  kit-duplicate-one -- $(FS_KIT_LIST) $< --spec tests/cases/bad/kit_duplicate.cells

# --- unit tests -----------------------------------------------------------------------------------
FS_UNIT = scripts/test/unit.sh
damage-unit-none-found:
	@$(CHECK) --expect-fail TST-0084 5-damage unit-none-found -- $(FS_UNIT) $(BUILD)/tool -R '^no test has this name$$'

damage-unit-empty-project:
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && : > $(FS)/$@/CTestTestfile.cmake
	@$(CHECK) --expect-fail TST-0084 5-damage unit-empty-project -- $(FS_UNIT) $(FS)/$@

damage-unit-build-missing:
	@$(CHECK) --expect-fail TST-0086 5-damage unit-build-missing -- $(FS_UNIT) $(FS)/$@/tool

damage-unit-list-cut:
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && printf 'add_test(first true)\nadd_test(second\n' > $(FS)/$@/CTestTestfile.cmake
	@$(CHECK) --expect-fail TST-0087 5-damage unit-list-cut -- $(FS_UNIT) $(FS)/$@

# Four tests, the third failing alone.
damage-unit-one-fails:
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@
	@printf 'add_test(first true)\nadd_test(second true)\nadd_test(third false)\nadd_test(fourth true)\n' > $(FS)/$@/CTestTestfile.cmake
	@$(CHECK) --expect-fail 'TST-0085: ctest failed (exit 8): 75% tests passed, 1 tests failed out of 4' 5-damage \
	  unit-one-fails -- $(FS_UNIT) $(FS)/$@

# --- the R_on table -------------------------------------------------------------------------------
damage-ron-regenerated-missing:
	@$(CHECK) --expect-fail 'TST-0011: $(FS)/$@/ron.json' 5-damage ron-regenerated-missing -- \
	  scripts/test/same.sh $(TECH)/ron.json $(FS)/$@/ron.json

damage-ron-committed-empty: $(BUILD)/ron/ron.json
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && : > $(FS)/$@/ron.json
	@$(CHECK) --expect-fail 'TST-0011: $(FS)/$@/ron.json' 5-damage ron-committed-empty -- scripts/test/same.sh $(FS)/$@/ron.json $<

damage-ron-committed-truncated: $(BUILD)/ron/ron.json
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && $(call half_of,$(TECH)/ron.json) > $(FS)/$@/ron.json
	@$(CHECK) --expect-fail TST-0010 5-damage ron-committed-truncated -- scripts/test/same.sh $(FS)/$@/ron.json $<

# --- determinism (views only: no layout run) ------------------------------------------------------
FS_DETERMINISM = env RESIZE="$(RESIZE)" scripts/test/determinism.sh $(TOOL) $(KIT_FUNCTIONS)
# $(call fs_views,DEST): the per-cell build's views (netlists, models, sizing reports) copied to DEST.
fs_views = rm -rf $(1) && mkdir -p $(1) && (cd $(CELLS_DIR) && find . \( -name '*.cdl' -o -name '*.v' -o -name '*.truth' \
	  -o -name '*.sizing' \) -exec cp --parents -t $(abspath $(1)) {} +)

damage-determinism-per-cell-missing:
	@rm -rf $(FS)/$@
	@$(CHECK) --expect-fail 'TST-0031: ./fsg_a211oi_1/fsg_a211oi_1.cdl is in the whole-library run only' 5-damage \
	  determinism-per-cell-missing -- $(FS_DETERMINISM) $(FS)/$@/run $(FS)/$@/cells "" $(LIB_SPECS)

damage-determinism-per-cell-empty:
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@/cells
	@$(CHECK) --expect-fail 'TST-0031: ./fsg_a211oi_1/fsg_a211oi_1.cdl is in the whole-library run only' 5-damage \
	  determinism-per-cell-empty -- $(FS_DETERMINISM) $(FS)/$@/run $(FS)/$@/cells "" $(LIB_SPECS)

# Specs that hold no cell, and an empty per-cell build: nothing on either side.
damage-determinism-nothing:
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@/cells && echo '# no cell' > $(FS)/$@/empty.cells
	@$(CHECK) --expect-fail TST-0032 5-damage determinism-nothing -- $(FS_DETERMINISM) $(FS)/$@/run $(FS)/$@/cells "" \
	  $(FS)/$@/empty.cells

# A spec the tool refuses: the whole-library run fails.
damage-determinism-run-fails:
	@rm -rf $(FS)/$@ && $(call fs_views,$(FS)/$@/cells)
	@$(CHECK) --expect-fail TST-0033 5-damage determinism-run-fails -- $(FS_DETERMINISM) $(FS)/$@/run $(FS)/$@/cells "" \
	  $(LIB_SPECS) tests/cases/bad/syntax.cells

# One cell's Verilog model cut short in the per-cell build.
damage-determinism-truncated:
	@$(call fs_views,$(FS)/$@/cells)
	@head -n 5 $(CELLS_DIR)/fsg_a211oi_2/fsg_a211oi_2.v > $(FS)/$@/cells/fsg_a211oi_2/fsg_a211oi_2.v
	@$(CHECK) --expect-fail 'TST-0030: ./fsg_a211oi_2/fsg_a211oi_2.v differs' 5-damage determinism-truncated -- \
	  $(FS_DETERMINISM) $(FS)/$@/run $(FS)/$@/cells "" $(LIB_SPECS)

# One file of one cell on one side only: a truth table missing from the per-cell build, and a netlist
# of a cell no spec defines in it.
damage-determinism-one-file-missing:
	@$(call fs_views,$(FS)/$@/cells) && rm $(FS)/$@/cells/fsg_o22ai_1/fsg_o22ai_1.truth
	@$(CHECK) --expect-fail 'TST-0031: ./fsg_o22ai_1/fsg_o22ai_1.truth is in the whole-library run only' 5-damage \
	  determinism-one-file-missing -- $(FS_DETERMINISM) $(FS)/$@/run $(FS)/$@/cells "" $(LIB_SPECS)

damage-determinism-one-file-extra:
	@$(call fs_views,$(FS)/$@/cells) && mkdir -p $(FS)/$@/cells/fsg_nope_1 && \
	  cp $(CELLS_DIR)/fsg_o22ai_1/fsg_o22ai_1.cdl $(FS)/$@/cells/fsg_nope_1/fsg_nope_1.cdl
	@$(CHECK) --expect-fail 'TST-0031: ./fsg_nope_1/fsg_nope_1.cdl is in the per-cell build only' 5-damage \
	  determinism-one-file-extra -- $(FS_DETERMINISM) $(FS)/$@/run $(FS)/$@/cells "" $(LIB_SPECS)

# --- the function: Verilog, ngspice on the CDL, ngspice after extraction (on the AOI21-style cell) -------
FS_SIM = scripts/test/sim_check.py
FS_AOI21X := $(LAYOUT_DIR)/fsg_aoi21t_1
FS_AOI21X_NETLIST = $(call kpex_of,fsg_aoi21t_1)
# The vector whose output the one-vector cases flip: A=1 B=1 C=0, one of the eight.
FS_VECTOR := 110
# $(call fs_cell_copy,DIR): the cell's truth table, model and CDL copied to DIR/fsg_aoi21t_1/.
fs_cell_copy = rm -rf $(1) && mkdir -p $(1)/fsg_aoi21t_1 && cp $(AOI21T)/fsg_aoi21t_1.{truth,v,cdl} $(1)/fsg_aoi21t_1/
# $(call fs_patched,PATCH,DIR): DIR/scripts, a copy of scripts/ with tests/patches/PATCH.patch applied
# (the benches find the tech folder beside it).
fs_patched = scripts/test/patched.sh tests/patches/$(1).patch $(2) && ln -s $(CURDIR)/tech $(2)/tech

# The truth table or the model removed; the truth table cut to half its rows, one of its rows without
# its output; the model with a line Icarus cannot read.
damage-sim-truth-missing damage-sim-model-missing: $(AOI21T)/fsg_aoi21t_1.cdl
	@$(call fs_cell_copy,$(FS)/$@) && rm $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.$(if $(findstring truth,$@),truth,v)
	@$(CHECK) --expect-fail $(if $(findstring truth,$@),TST-0076,TST-0078) 5-damage $(patsubst damage-%,%,$@) -- \
	  $(FS_SIM) verilog $(FS)/$@/fsg_aoi21t_1 $(FS)/$@/run

damage-sim-truth-truncated: $(AOI21T)/fsg_aoi21t_1.cdl
	@$(call fs_cell_copy,$(FS)/$@) && head -n 5 $(AOI21T)/fsg_aoi21t_1.truth > $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.truth
	@$(CHECK) --expect-fail 'TST-0077: $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.truth: 4 of the 8' 5-damage sim-truth-truncated -- \
	  $(FS_SIM) verilog $(FS)/$@/fsg_aoi21t_1 $(FS)/$@/run

damage-sim-truth-line: $(AOI21T)/fsg_aoi21t_1.cdl
	@$(call fs_cell_copy,$(FS)/$@) && sed -i 's/^$(FS_VECTOR) [01]$$/$(FS_VECTOR)/' $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.truth
	@$(CHECK) --expect-fail 'TST-0077: $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.truth:5:' 5-damage sim-truth-line -- \
	  $(FS_SIM) verilog $(FS)/$@/fsg_aoi21t_1 $(FS)/$@/run

damage-sim-model-line: $(AOI21T)/fsg_aoi21t_1.cdl
	@$(call fs_cell_copy,$(FS)/$@) && sed -i 's/assign Y = /assign Y = = /' $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.v
	@$(CHECK) --expect-fail 'TST-0079: iverilog failed' 5-damage sim-model-line -- $(FS_SIM) verilog $(FS)/$@/fsg_aoi21t_1 $(FS)/$@/run

# The CDL removed, cut short before its .ENDS, with one device line cut after its gate, and with a
# device model ngspice does not know.
damage-sim-cdl-missing: $(AOI21T)/fsg_aoi21t_1.cdl
	@$(call fs_cell_copy,$(FS)/$@) && rm $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.cdl
	@$(CHECK) --expect-fail TST-0081 5-damage sim-cdl-missing -- $(FS_SIM) spice $(FS)/$@/fsg_aoi21t_1 tt $(FS)/$@/run

damage-sim-cdl-truncated: $(AOI21T)/fsg_aoi21t_1.cdl
	@$(call fs_cell_copy,$(FS)/$@) && head -n 4 $< > $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.cdl
	@$(CHECK) --expect-fail 'TST-0082: $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.cdl: .SUBCKT fsg_aoi21t_1 has no .ENDS' 5-damage \
	  sim-cdl-truncated -- $(FS_SIM) spice $(FS)/$@/fsg_aoi21t_1 tt $(FS)/$@/run

damage-sim-cdl-line: $(AOI21T)/fsg_aoi21t_1.cdl
	@$(call fs_cell_copy,$(FS)/$@) && sed -i '0,/^MN/s/^\(MN[0-9]* [^ ]* [^ ]*\) .*/\1/' $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.cdl
	@$(CHECK) --expect-fail 'TST-0082: not a device, resistor or capacitor line: $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.cdl:4:' 5-damage sim-cdl-line -- \
	  $(FS_SIM) spice $(FS)/$@/fsg_aoi21t_1 tt $(FS)/$@/run

damage-sim-cdl-model: $(AOI21T)/fsg_aoi21t_1.cdl
	@$(call fs_cell_copy,$(FS)/$@) && sed -i 's/sg13_lv_nmos/sg13_lv_nmoz/' $(FS)/$@/fsg_aoi21t_1/fsg_aoi21t_1.cdl
	@$(CHECK) --expect-fail TST-0083 5-damage sim-cdl-model -- $(FS_SIM) spice $(FS)/$@/fsg_aoi21t_1 tt $(FS)/$@/run

# The extracted netlist removed, cut to half its lines, and with one capacitor line without its value
# (which ngspice would read as 0 F).
damage-sim-pex-missing:
	@$(CHECK) --expect-fail TST-0081 5-damage sim-pex-missing -- $(FS_SIM) extracted $(FS_AOI21X) tt $(FS)/$@/run \
	  --netlist $(FS)/$@/fsg_aoi21t_1.kpex.spice

damage-sim-pex-truncated: $(FS_AOI21X_NETLIST)
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && head -n $$(( $$(wc -l < $<) / 2 )) $< > $(FS)/$@/fsg_aoi21t_1.kpex.spice
	@$(CHECK) --expect-fail 'TST-0082: $(FS)/$@/fsg_aoi21t_1.kpex.spice: .SUBCKT fsg_aoi21t_1 has no .ENDS' 5-damage \
	  sim-pex-truncated -- $(FS_SIM) extracted $(FS_AOI21X) tt $(FS)/$@/run --netlist $(FS)/$@/fsg_aoi21t_1.kpex.spice

damage-sim-pex-line: $(FS_AOI21X_NETLIST)
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@ && sed '0,/^C[0-9]/s/^\(C[0-9]* [^ ]* [^ ]*\) .*/\1/' $< > $(FS)/$@/fsg_aoi21t_1.kpex.spice
	@$(CHECK) --expect-fail 'TST-0082: not a device, resistor or capacitor line: $(FS)/$@/fsg_aoi21t_1.kpex.spice:' 5-damage sim-pex-line -- \
	  $(FS_SIM) extracted $(FS_AOI21X) tt $(FS)/$@/run --netlist $(FS)/$@/fsg_aoi21t_1.kpex.spice

# One vector of eight wrong, the seven others right: the truth table's output of FS_VECTOR flipped
# (Verilog), the model's (ngspice on the CDL and after extraction, at each corner, against that model).
damage-sim-verilog-one-vector: $(AOI21T)/fsg_aoi21t_1.cdl
	@rm -rf $(FS)/$@ && scripts/test/flip_vector.py truth $(AOI21T) $(FS)/$@ $(FS_VECTOR)
	@$(CHECK) --expect-fail 'SIM-0001: fsg_aoi21t_1 Verilog model vs spec differs on 1 of 8 vectors' 5-damage \
	  sim-verilog-one-vector -- $(FS_SIM) verilog $(FS)/$@/fsg_aoi21t_1 $(FS)/$@/run

define fs_sim_corner
damage-sim-spice-one-vector-$(1): $$(AOI21T)/fsg_aoi21t_1.cdl
	@rm -rf $$(FS)/$$@ && scripts/test/flip_vector.py model $$(AOI21T) $$(FS)/$$@ $$(FS_VECTOR)
	@$$(CHECK) --expect-fail 'SIM-0001: fsg_aoi21t_1 ngspice $(1) (fsg_aoi21t_1.cdl) vs Verilog differs on 1 of 8 vectors' \
	  5-damage sim-spice-one-vector-$(1) -- $$(FS_SIM) spice $$(FS)/$$@/fsg_aoi21t_1 $(1) $$(FS)/$$@/run --cdl $$<

damage-sim-pex-one-vector-$(1): $$(FS_AOI21X_NETLIST)
	@rm -rf $$(FS)/$$@ && scripts/test/flip_vector.py model $$(FS_AOI21X) $$(FS)/$$@ $$(FS_VECTOR)
	@$$(CHECK) --expect-fail 'SIM-0001: fsg_aoi21t_1 ngspice $(1) transient (fsg_aoi21t_1.kpex.spice) vs Verilog, in order differs on 1 of 16' \
	  5-damage sim-pex-one-vector-$(1) -- \
	  $$(FS_SIM) extracted $$(FS)/$$@/fsg_aoi21t_1 $(1) $$(FS)/$$@/run --netlist $$<
endef
$(foreach k,$(SIM_CORNERS),$(eval $(call fs_sim_corner,$(k))))

# A simulator that prints no output for one vector, and one that crashes (planted in patched copies).
damage-sim-verilog-vector-dropped damage-sim-verilog-crash: $(AOI21T)/fsg_aoi21t_1.cdl
	@rm -rf $(FS)/$@
	@$(CHECK) --expect-fail $(if $(findstring crash,$@),'TST-0079: vvp failed (killed by signal 11)',TST-0080) 5-damage \
	  $(patsubst damage-%,%,$@) -- bash -c '$(call fs_patched,$(if $(findstring crash,$@),sim-icarus-crash,sim-verilog-vector-dropped),$(FS)/$@) && \
	  $(FS)/$@/scripts/test/sim_check.py verilog $(AOI21T) $(FS)/$@/run'

damage-sim-spice-vector-dropped damage-sim-spice-crash: $(AOI21T)/fsg_aoi21t_1.cdl
	@rm -rf $(FS)/$@
	@$(CHECK) --expect-fail $(if $(findstring crash,$@),SPI-0002,'SIM-0002: ngspice gave 7 of 8 vectors') 5-damage $(patsubst damage-%,%,$@) -- \
	  bash -c '$(call fs_patched,$(if $(findstring crash,$@),sim-ngspice-crash,sim-spice-vector-dropped),$(FS)/$@) && \
	  $(FS)/$@/scripts/test/sim_check.py spice $(AOI21T) tt $(FS)/$@/run'

damage-sim-pex-measure-dropped damage-sim-pex-crash: $(FS_AOI21X_NETLIST)
	@rm -rf $(FS)/$@
	@$(CHECK) --expect-fail $(if $(findstring crash,$@),SPI-0002,'SIM-0002: ngspice gave 15 of 16 vectors') 5-damage $(patsubst damage-%,%,$@) -- \
	  bash -c '$(call fs_patched,$(if $(findstring crash,$@),sim-ngspice-crash,sim-pex-measure-dropped),$(FS)/$@) && \
	  $(FS)/$@/scripts/test/sim_check.py extracted $(FS_AOI21X) tt $(FS)/$@/run --netlist $<'


# A tool that refuses a spec but leaves its output folder behind (a wrapper around the real one) must be
# caught: a refusal leaves nothing half-written.
damage-bad-specs-output-written:
	@rm -rf $(FS)/$@ && mkdir -p $(FS)/$@/cases && cp tests/cases/bad/syntax.cells $(FS)/$@/cases/
	@printf '%s\n' '#!/usr/bin/env bash' 'out=""; prev=""' 'for a in "$$@"; do [ "$$prev" = --out ] && out=$$a; prev=$$a; done' \
	  '$(CURDIR)/$(TOOL) "$$@"; rc=$$?' '[ $$rc = 0 ] || mkdir -p "$$out"' 'exit $$rc' > $(FS)/$@/half-writing-tool
	@chmod +x $(FS)/$@/half-writing-tool
	@$(CHECK) --expect-fail 'TST-0074: $(FS)/$@/cases/syntax.cells' 5-damage bad-specs-output-written -- \
	  scripts/test/bad_specs.sh $(FS)/$@/half-writing-tool $(KIT_FUNCTIONS) $(FS)/$@/cases $(FS)/$@/run

FS_CHECKS := $(addprefix damage-bad-specs-,$(FS_BAD)) \
  damage-kit-list-missing damage-kit-list-empty damage-kit-list-cut damage-kit-list-short damage-kit-duplicate-one \
  damage-unit-none-found damage-unit-empty-project damage-unit-build-missing damage-unit-list-cut damage-unit-one-fails \
  damage-ron-regenerated-missing damage-ron-committed-empty damage-ron-committed-truncated \
  $(addprefix damage-determinism-,per-cell-missing per-cell-empty nothing run-fails truncated one-file-missing one-file-extra) \
  $(addprefix damage-sim-,truth-missing model-missing truth-truncated truth-line model-line cdl-missing cdl-truncated \
    cdl-line cdl-model pex-missing pex-truncated pex-line verilog-one-vector verilog-vector-dropped verilog-crash \
    spice-vector-dropped spice-crash pex-measure-dropped pex-crash) \
  $(foreach k,$(SIM_CORNERS),damage-sim-spice-one-vector-$(k) damage-sim-pex-one-vector-$(k))
CHECK_TARGETS += $(FS_CHECKS)
.PHONY: $(FS_CHECKS)
