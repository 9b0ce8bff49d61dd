# The per-cell DRC and LVS and the abutment array: each with its input removed and garbled, and one
# item of many failing alone (one device's W or L just past the LVS tolerance, two ports swapped, one
# pair of the array). The cases work on the NAND2 ($(DAMAGE_CELL)).
DAMAGE_GDS = $(call gds_of,$(DAMAGE_CELL))
DAMAGE_CDL = $(DAMAGE_GDS:.gds=.cdl)
DAMAGE_MODEL = $(DAMAGE_GDS:.gds=.v)

# --- DRC ------------------------------------------------------------------------------------------
# No layout: the kit's run writes no report (DRC-0001); a truncated one stops the deck that reads it
# (DRC-0004); a report cut in half does not read (DRC-0003).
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
        damage-lvs-cdl-missing damage-lvs-gds-missing damage-lvs-cdl-unparsed damage-lvs-gds-truncated \
        damage-lvs-lvsdb-truncated $(LVS_NUDGES) damage-lvs-port-order damage-lvs-model-missing \
        damage-lvs-model-garbled damage-abutment-one-pair check-abutment-damaged-cell-alone \
        damage-abutment-gds-missing damage-abutment-gds-truncated damage-abutment-no-cells
CHECK_TARGETS += $(LAYOUT_DRC_LVS_CASES)
.PHONY: $(LAYOUT_DRC_LVS_CASES)
