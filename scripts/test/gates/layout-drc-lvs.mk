# The per-cell DRC and LVS and the abutment array: each with its input removed and garbled, and one
# item of many failing alone (one cell of the DRC batch, one device's W or L just past the LVS
# tolerance, two ports swapped, one pair of the array). The cases work on the NAND2 ($(DAMAGE_CELL)).
DAMAGE_GDS = $(call gds_of,$(DAMAGE_CELL))
DAMAGE_CDL = $(DAMAGE_GDS:.gds=.cdl)
DAMAGE_MODEL = $(DAMAGE_GDS:.gds=.v)

# --- DRC ------------------------------------------------------------------------------------------
# The run of one GDS (run_drc, as the abutment array and the block call it). No layout: the kit's run
# writes no report (DRC-0001); a truncated one stops the deck that reads it (DRC-0004); a report cut in
# half does not read (DRC-0003).
damage-drc-gds-missing:
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail DRC-0001 5-damage drc-gds-missing -- bash -c '$(call run_drc,$(DG)/$@/$(DAMAGE_CELL).gds,$(DAMAGE_CELL),$(DG)/$@/drc)'

damage-drc-gds-truncated: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@ && $(call half_of,$<) > $(DG)/$@/$(DAMAGE_CELL).gds
	@$(CHECK) --expect-fail DRC-0004 5-damage drc-gds-truncated -- bash -c '$(call run_drc,$(DG)/$@/$(DAMAGE_CELL).gds,$(DAMAGE_CELL),$(DG)/$@/drc)'

damage-drc-report-truncated: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail DRC-0003 5-damage drc-report-truncated -- bash -c '$(call drc_deck,$<,$(DAMAGE_CELL),$(DG)/$@/drc); \
	  r=$(DG)/$@/drc/$(DAMAGE_CELL)_$(DAMAGE_CELL)_full.lyrdb; $(call half_of,$$r) > $$r.half && mv $$r.half $$r && \
	  $(DRC_VERDICT) $(DG)/$@/drc'

# --- DRC of the cells in one batch (drc-batch, check-drc/CELL) ------------------------------------
# One cell of many: the batch's inputs with the NAND2's GDS replaced by a copy with a Metal1 bar 0.10 um
# from pin A (damage_gds.py m1-spacing). The NAND2 must fail with M1.b, and the cell placed after it
# (the next of LAYOUT_CELLS) must pass. Both verdicts read one run of the deck (drc-batch-damaged).
DRC_DAMAGED_BATCH = $(DG)/drc-batch-damaged
DRC_NEIGHBOUR = $(shell printf '%s\n' $(strip $(LAYOUT_CELLS)) | grep -A1 -x $(DAMAGE_CELL) | tail -n 1)
.PHONY: drc-batch-damaged
drc-batch-damaged: $$(ALL_GDS)
	@rm -rf $(DRC_DAMAGED_BATCH) && mkdir -p $(DRC_DAMAGED_BATCH)/in
	@$(KLAYOUT_PY) scripts/klayout/damage_gds.py $(DAMAGE_GDS) $(DRC_DAMAGED_BATCH)/in/$(DAMAGE_CELL).gds m1-spacing A
	@$(call drc_batch,$(DRC_DAMAGED_BATCH),$(patsubst $(DAMAGE_GDS),$(DRC_DAMAGED_BATCH)/in/$(DAMAGE_CELL).gds,$^)); \
	  $(call drc_batch_deck,$(DRC_DAMAGED_BATCH)); echo "drc-batch-damaged: $(DAMAGE_CELL) damaged among $(words $^) cells"

damage-drc-batch-one-cell: drc-batch-damaged
	@$(CHECK) --expect-fail 'DRC-0002: M1.b' 5-damage drc-batch-one-cell -- $(call drc_cell_verdict,$(DRC_DAMAGED_BATCH),$(DAMAGE_CELL))

check-drc-batch-neighbour: drc-batch-damaged
	@$(CHECK) 6-drc batch-neighbour-$(DRC_NEIGHBOUR) -- $(call drc_cell_verdict,$(DRC_DAMAGED_BATCH),$(DRC_NEIGHBOUR))

# A violation in no cell's box (a Metal1 bar below M1.a midway between the first two cells) fails every
# cell with DRC-0009: here the NAND2, far from it.
damage-drc-batch-between: $$(ALL_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail 'DRC-0009: M1.a' 5-damage drc-batch-between -- bash -c '$(call drc_batch,$(DG)/$@,$^) && \
	  $(KLAYOUT_PY) scripts/test/damage_drc_batch.py between $(DG)/$@/batch.gds $(DG)/$@/boxes.json $(DG)/$@/batch.gds && \
	  $(call drc_batch_deck,$(DG)/$@); $(call drc_cell_verdict,$(DG)/$@,$(DAMAGE_CELL))'

# The rule of the farthest reach, LU.b (a pSD tie within 20 um of N+Activ): the NAND2 without its
# substrate tie must fail it in the batch as alone. Cells placed closer than 20 um would pass it on the
# neighbours' ties (the NAND2 between the inverter and the NOR2 5 um apart did).
damage-drc-batch-tie-removed: $$(ALL_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@/in
	@$(KLAYOUT_PY) scripts/test/damage_drc_batch.py no-tie $(DAMAGE_GDS) $(DG)/$@/in/$(DAMAGE_CELL).gds
	@$(CHECK) --expect-fail 'DRC-0002: LU.b' 5-damage drc-batch-tie-removed -- bash -c '$(call drc_batch,$(DG)/$@,$(patsubst \
	  $(DAMAGE_GDS),$(DG)/$@/in/$(DAMAGE_CELL).gds,$^)) && $(call drc_batch_deck,$(DG)/$@); $(call drc_cell_verdict,$(DG)/$@,$(DAMAGE_CELL))'

# One cell's GDS missing (DRC-0005) or cut in half (DRC-0006) among the batch's inputs: drc_batch.py
# places the others and records why that cell is not placed, and its verdict fails with that, before
# any run of the deck is read.
damage-drc-batch-gds-missing damage-drc-batch-gds-truncated: $$(ALL_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(if $(findstring truncated,$@),$(call half_of,$(DAMAGE_GDS)) > $(DG)/$@/$(DAMAGE_CELL).gds)
	@$(CHECK) --expect-fail $(if $(findstring truncated,$@),DRC-0006,DRC-0005) 5-damage $(patsubst damage-%,%,$@) -- bash -c '$(call drc_batch,$(DG)/$@,$(patsubst \
	  $(DAMAGE_GDS),$(DG)/$@/$(DAMAGE_CELL).gds,$^)) && $(call drc_cell_verdict,$(DG)/$@,$(DAMAGE_CELL))'

# The batch's cell boxes removed (DRC-0007) or cut in half (DRC-0008), its report cut (DRC-0003), the
# report removed (DRC-0001) and a deck's log without its end (DRC-0004): copies of drc-batch's run.
DRC_BATCH_CUTS := boxes-missing boxes-truncated report-truncated report-missing deck-stopped
DRC_BATCH_CUT_ID_boxes-missing := DRC-0007
DRC_BATCH_CUT_ID_boxes-truncated := DRC-0008
DRC_BATCH_CUT_ID_report-truncated := DRC-0003
DRC_BATCH_CUT_ID_report-missing := DRC-0001
DRC_BATCH_CUT_ID_deck-stopped := DRC-0004
$(addprefix damage-drc-batch-,$(DRC_BATCH_CUTS)): damage-drc-batch-%: drc-batch
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@ && cp -r $(DRC_BATCH_DIR)/drc $(DRC_BATCH_DIR)/boxes.json $(DG)/$@/
	@$(if $(filter boxes-missing,$*),rm $(DG)/$@/boxes.json)
	@$(if $(filter boxes-truncated,$*),$(call half_of,$(DRC_BATCH_DIR)/boxes.json) > $(DG)/$@/boxes.json)
	@$(if $(filter report-truncated,$*),r=$$(ls $(DG)/$@/drc/*_full.lyrdb) && $(call half_of,$$r) > $$r.half && mv $$r.half $$r)
	@$(if $(filter report-missing,$*),rm $(DG)/$@/drc/*_full.lyrdb)
	@$(if $(filter deck-stopped,$*),sed -i '/completed in/d' $(DG)/$@/drc/*_maximal.log)
	@$(CHECK) --expect-fail $(DRC_BATCH_CUT_ID_$*) 5-damage drc-batch-$* -- $(call drc_cell_verdict,$(DG)/$@,$(DAMAGE_CELL))

# --- LVS ------------------------------------------------------------------------------------------
# $(call lvs_case,GDS,CDL,MODEL): the LVS of the NAND2 in the case's own directory.
lvs_case = $(call run_lvs,$(1),$(2),$(DAMAGE_CELL),$(DG)/$@/lvs,$(3))

damage-lvs-cdl-missing damage-lvs-gds-missing: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail LVS-0001 5-damage $(patsubst damage-%,%,$@) -- bash -c '$(call lvs_case,$(if $(findstring gds,$@),$(DG)/$@/$(DAMAGE_CELL).gds,$<),$(if $(findstring cdl,$@),$(DG)/$@/$(DAMAGE_CELL).cdl,$(DAMAGE_CDL)),$(DAMAGE_MODEL))'

# The first device line cut after its gate: a line that does not parse (LVS-0007).
damage-lvs-cdl-unparsed: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@sed -E '0,/^M/s/^(M\S+ \S+ \S+) .*/\1/' $(DAMAGE_CDL) > $(DG)/$@/$(DAMAGE_CELL).cdl
	@! cmp -s $(DAMAGE_CDL) $(DG)/$@/$(DAMAGE_CELL).cdl
	@$(CHECK) --expect-fail LVS-0007 5-damage lvs-cdl-unparsed -- bash -c '$(call lvs_case,$<,$(DG)/$@/$(DAMAGE_CELL).cdl,$(DAMAGE_MODEL))'

damage-lvs-gds-truncated: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@ && $(call half_of,$<) > $(DG)/$@/$(DAMAGE_CELL).gds
	@$(CHECK) --expect-fail LVS-0008 5-damage lvs-gds-truncated -- bash -c '$(call lvs_case,$(DG)/$@/$(DAMAGE_CELL).gds,$(DAMAGE_CDL),$(DAMAGE_MODEL))'

# A .lvsdb cut in half: KLayout's reader raises (LVS-0005).
damage-lvs-lvsdb-truncated: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail LVS-0005 5-damage lvs-lvsdb-truncated -- bash -c '$(call lvs_deck,$<,$(DAMAGE_CDL),$(DAMAGE_CELL),$(DG)/$@/lvs); \
	  r=$(DG)/$@/lvs/$(DAMAGE_CELL).lvsdb; $(call half_of,$$r) > $$r.half && mv $$r.half $$r && \
	  $(LVS_VERDICT) $(DG)/$@/lvs $(DAMAGE_CDL) $(DAMAGE_MODEL)'

# The kit's deck sets no tolerance for a MOS's W and L (it does for inductors and diodes only), so
# KLayout's default applies: a relative 1e-6 of the mean of the two values. One device's W, and its L,
# 1.5e-6 larger in a copy of the CDL must fail; 0.5e-6 larger must pass.
LVS_NUDGED := MN0
LVS_NUDGE_past := 1.5e-6
LVS_NUDGE_inside := 0.5e-6
LVS_NUDGES := $(foreach p,w l,damage-lvs-$(p)-past check-lvs-$(p)-inside)
$(LVS_NUDGES): $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@scripts/test/nudge_cdl.py $(DAMAGE_CDL) $(LVS_NUDGED) $(word 3,$(subst -, ,$@)) \
	  $(LVS_NUDGE_$(lastword $(subst -, ,$@))) > $(DG)/$@/$(DAMAGE_CELL).cdl
	@$(CHECK) $(if $(filter damage-%,$@),--expect-fail LVS-0002 5-damage,7-lvs) $(patsubst check-%,%,$(patsubst damage-%,%,$@)) -- \
	  bash -c '$(call lvs_case,$<,$(DG)/$@/$(DAMAGE_CELL).cdl,$(DAMAGE_MODEL))'

# A and B swapped in the .SUBCKT line alone: the kit's LVS matches ports by name and passes it; the
# port order against the Verilog model must not (LVS-0002). The model missing (LVS-0009), or without
# its port list (LVS-0010), leaves the order unchecked.
damage-lvs-port-order: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@sed -E 's/^(\.SUBCKT \S+ \S+) (\S+) (\S+)/\1 \3 \2/' $(DAMAGE_CDL) > $(DG)/$@/$(DAMAGE_CELL).cdl
	@! cmp -s $(DAMAGE_CDL) $(DG)/$@/$(DAMAGE_CELL).cdl
	@$(CHECK) --expect-fail 'LVS-0002: port order' 5-damage lvs-port-order -- bash -c '$(call lvs_case,$<,$(DG)/$@/$(DAMAGE_CELL).cdl,$(DAMAGE_MODEL))'

damage-lvs-model-missing: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail LVS-0009 5-damage lvs-model-missing -- bash -c '$(call lvs_case,$<,$(DAMAGE_CDL),$(DG)/$@/$(DAMAGE_CELL).v)'

damage-lvs-model-garbled: $(DAMAGE_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@sed -E 's/^(module \S+) \(.*\);/\1;/' $(DAMAGE_MODEL) > $(DG)/$@/$(DAMAGE_CELL).v
	@! cmp -s $(DAMAGE_MODEL) $(DG)/$@/$(DAMAGE_CELL).v
	@$(CHECK) --expect-fail LVS-0010 5-damage lvs-model-garbled -- bash -c '$(call lvs_case,$<,$(DAMAGE_CDL),$(DG)/$@/$(DAMAGE_CELL).v)'

# --- abutment -------------------------------------------------------------------------------------
# One pair of the array: the NAND2's rightmost device Activ extended to 70 nm from its right edge. Our
# cells' device Activ starts 160 nm from their left edge (70 + 160 >= Act.b, 210 nm), the kit's decap_4's
# 120 nm (190 < Act.b): of the array's pairs only NAND2 | decap_4 comes below Act.b. The copy alone must
# pass the per-cell DRC; in the full array it must fail with Act.b.
ABUT_GAP := 70
ABUT_DAMAGED = $(DG)/abutment-damaged/$(DAMAGE_CELL).gds
$(ABUT_DAMAGED): $(DAMAGE_GDS) scripts/klayout/damage_gds.py
	@mkdir -p $(@D) && $(KLAYOUT_PY) scripts/klayout/damage_gds.py $< $@ activ-edge $(ABUT_GAP)

check-abutment-damaged-cell-alone: $(ABUT_DAMAGED)
	@rm -rf $(DG)/$@
	@$(CHECK) 6-drc abutment-damaged-cell-alone -- bash -c '$(call run_drc,$<,$(DAMAGE_CELL),$(DG)/$@/drc)'

damage-abutment-one-pair: $(ABUT_DAMAGED) $(ALL_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail 'DRC-0002: Act.b' 5-damage abutment-one-pair -- bash -c '$(KLAYOUT_PY) scripts/klayout/abut_array.py \
	  $(DG)/$@/abut_array.gds $(KIT_GDS) $(filter-out $(DAMAGE_GDS),$(ALL_GDS)) $< && \
	  $(call run_drc,$(DG)/$@/abut_array.gds,abut_array,$(DG)/$@/drc)'

# A GDS of the list missing (ABT-0001) or truncated (ABT-0002), and no cell of ours (ABT-0003).
damage-abutment-gds-missing: $(ALL_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail ABT-0001 5-damage abutment-gds-missing -- $(KLAYOUT_PY) scripts/klayout/abut_array.py \
	  $(DG)/$@/abut_array.gds $(KIT_GDS) $(filter-out $(DAMAGE_GDS),$(ALL_GDS)) $(DG)/$@/$(DAMAGE_CELL).gds

damage-abutment-gds-truncated: $(ALL_GDS)
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@ && $(call half_of,$(DAMAGE_GDS)) > $(DG)/$@/$(DAMAGE_CELL).gds
	@$(CHECK) --expect-fail ABT-0002 5-damage abutment-gds-truncated -- $(KLAYOUT_PY) scripts/klayout/abut_array.py \
	  $(DG)/$@/abut_array.gds $(KIT_GDS) $(filter-out $(DAMAGE_GDS),$(ALL_GDS)) $(DG)/$@/$(DAMAGE_CELL).gds

damage-abutment-no-cells:
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(CHECK) --expect-fail ABT-0003 5-damage abutment-no-cells -- $(KLAYOUT_PY) scripts/klayout/abut_array.py \
	  $(DG)/$@/abut_array.gds $(KIT_GDS)

LAYOUT_DRC_LVS_CASES := damage-drc-gds-missing damage-drc-gds-truncated damage-drc-report-truncated \
        damage-drc-batch-one-cell check-drc-batch-neighbour damage-drc-batch-between damage-drc-batch-tie-removed \
        damage-drc-batch-gds-missing \
        damage-drc-batch-gds-truncated $(addprefix damage-drc-batch-,$(DRC_BATCH_CUTS)) \
        damage-lvs-cdl-missing damage-lvs-gds-missing damage-lvs-cdl-unparsed damage-lvs-gds-truncated \
        damage-lvs-lvsdb-truncated $(LVS_NUDGES) damage-lvs-port-order damage-lvs-model-missing \
        damage-lvs-model-garbled damage-abutment-one-pair check-abutment-damaged-cell-alone \
        damage-abutment-gds-missing damage-abutment-gds-truncated damage-abutment-no-cells
CHECK_TARGETS += $(LAYOUT_DRC_LVS_CASES)
.PHONY: $(LAYOUT_DRC_LVS_CASES)
