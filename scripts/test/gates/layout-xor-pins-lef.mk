# The XOR against the kit, pin access, the LEF's pins and the LEF's equality: each with its input
# removed and garbled, and one item of many failing alone for each term of its verdict.
KIT_COPY = $(KLAYOUT_PY) scripts/test/kit_copy.py $(KIT_GDS) sg13g2_inv_1 fsg_inv_1
XOR_CHECK = $(KLAYOUT_PY) scripts/klayout/xor_kit.py
PIN_CHECK = $(KLAYOUT_PY) scripts/klayout/pin_access.py
LEF_PIN_CHECK = $(KLAYOUT_PY) scripts/klayout/lef_pins.py

# --- XOR -------------------------------------------------------------------------------------------
# One layer of three: the kit's inv_1 under our name with one shape of one layer moved by a grid step
# is no copy and must pass, so that a check that skipped that layer is caught.
XOR_LAYERS := Activ:1/0 GatPoly:5/0 Metal1:8/0
XOR_MOVED := $(foreach l,$(XOR_LAYERS),check-xor-moved-$(firstword $(subst :, ,$(l))))
$(XOR_MOVED):
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(KIT_COPY) $(DG)/$@/fsg_inv_1.gds move \
	  $(lastword $(subst :, ,$(filter $(patsubst check-xor-moved-%,%,$@):%,$(XOR_LAYERS))))
	@$(CHECK) 8-xor $(patsubst check-%,%,$@) -- $(XOR_CHECK) $(DG)/$@/fsg_inv_1.gds $(KIT_GDS)

# Our cell without Metal1 (an empty layer XORs empty with any kit cell that lacks it too).
damage-xor-layer-empty:
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(KIT_COPY) $(DG)/$@/fsg_inv_1.gds drop 8/0
	@$(CHECK) --expect-fail XOR-0004 5-damage xor-layer-empty -- $(XOR_CHECK) $(DG)/$@/fsg_inv_1.gds $(KIT_GDS)

# A kit GDS in which no cell has a boundary: our cell is compared with nothing.
damage-xor-compares-nothing: $(call gds_of,$(DAMAGE_CELL))
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@
	@$(KIT_COPY) $(DG)/$@/kit.gds drop 189/4
	@$(CHECK) --expect-fail XOR-0005 5-damage xor-compares-nothing -- $(XOR_CHECK) $< $(DG)/$@/kit.gds

damage-xor-gds-missing:
	@$(CHECK) --expect-fail XOR-0002 5-damage xor-gds-missing -- $(XOR_CHECK) $(DG)/$@/$(DAMAGE_CELL).gds $(KIT_GDS)

damage-xor-gds-truncated: $(call gds_of,$(DAMAGE_CELL))
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@ && $(call half_of,$<) > $(DG)/$@/$(DAMAGE_CELL).gds
	@$(CHECK) --expect-fail XOR-0003 5-damage xor-gds-truncated -- $(XOR_CHECK) $(DG)/$@/$(DAMAGE_CELL).gds $(KIT_GDS)

# --- pin access (on the NAND2) --------------------------------------------------------------------
# $(call pin_case,MODE ARG...): the NAND2 damaged by damage_gds.py MODE into $(DG)/TARGET/.
pin_case = rm -rf $(DG)/$@ && mkdir -p $(DG)/$@ && \
  $(KLAYOUT_PY) scripts/klayout/damage_gds.py $< $(DG)/$@/$(DAMAGE_CELL).gds $(1)
PIN_CASE_GDS = $(DG)/$@/$(DAMAGE_CELL).gds

# Two Via1 points V1.b apart: pin A's shape just long enough for both passes, 1 nm shorter fails.
check-pin-two-vias-exact damage-pin-two-vias-under: $(call gds_of,$(DAMAGE_CELL))
	@$(call pin_case,two-vias A:$(if $(filter check-%,$@),0,1) $(TECH))
	@$(CHECK) $(if $(filter check-%,$@),9-pin-access,--expect-fail PIN-0002 5-damage) $(patsubst check-%,%,$@) -- \
	  $(PIN_CHECK) $(PIN_CASE_GDS) $(TECH)

# M1.b from the cell's edges: a Metal1 bar exactly M1.b from the right edge passes, 1 nm closer fails.
check-pin-edge-exact damage-pin-edge-under: $(call gds_of,$(DAMAGE_CELL))
	@$(call pin_case,edge-metal1 $(if $(filter check-%,$@),0,1) $(TECH))
	@$(CHECK) $(if $(filter check-%,$@),9-pin-access,--expect-fail PIN-0003 5-damage) $(patsubst check-%,%,$@) -- \
	  $(PIN_CHECK) $(PIN_CASE_GDS) $(TECH)

# Pin A's label without its pin shape.
damage-pin-unpinned-label: $(call gds_of,$(DAMAGE_CELL))
	@$(call pin_case,unpin-label A)
	@$(CHECK) --expect-fail PIN-0001 5-damage pin-unpinned-label -- $(PIN_CHECK) $(PIN_CASE_GDS) $(TECH)

# No label: no signal pin to check. No boundary: no edges to check.
damage-pin-no-labels: $(call gds_of,$(DAMAGE_CELL))
	@$(call pin_case,remove-labels -)
	@$(CHECK) --expect-fail PIN-0007 5-damage pin-no-labels -- $(PIN_CHECK) $(PIN_CASE_GDS) $(TECH)

damage-pin-no-boundary: $(call gds_of,$(DAMAGE_CELL))
	@$(call pin_case,remove-boundary -)
	@$(CHECK) --expect-fail PIN-0008 5-damage pin-no-boundary -- $(PIN_CHECK) $(PIN_CASE_GDS) $(TECH)

damage-pin-gds-missing:
	@$(CHECK) --expect-fail PIN-0005 5-damage pin-gds-missing -- $(PIN_CHECK) $(DG)/$@/$(DAMAGE_CELL).gds $(TECH)

damage-pin-gds-truncated: $(call gds_of,$(DAMAGE_CELL))
	@rm -rf $(DG)/$@ && mkdir -p $(DG)/$@ && $(call half_of,$<) > $(PIN_CASE_GDS)
	@$(CHECK) --expect-fail PIN-0006 5-damage pin-gds-truncated -- $(PIN_CHECK) $(PIN_CASE_GDS) $(TECH)

# --- the LEF's pins --------------------------------------------------------------------------------
# $(call lef_case,MACRO MODE ARG...): the library LEF with one macro damaged into $(W)/TARGET/damaged.lef.
lef_case = rm -rf $(W)/$@ && mkdir -p $(W)/$@ && scripts/test/damage_lef.py $(LEF_LIB) $(W)/$@/damaged.lef $(1)
# $(call lef_pins_case,ID,NAME,CELL[,LEF]): the pin check of CELL against LEF (the damaged copy) must fail with ID.
lef_pins_case = $(CHECK) --expect-fail $(1) 5-damage $(2) -- $(LEF_PIN_CHECK) $(or $(4),$(W)/$@/damaged.lef) \
  $(call gds_of,$(3)) $(TECH)/row.json

# One term of the verdict each: one macro's SIZE a site wider; two pins' names exchanged (each keeps
# its shapes, neither holds its label); a pin renamed (its label has no PIN); the NAND3's pin B without
# its second piece (the pins together miss a GDS pin shape); one Metal1 OBS rectangle of the NAND3 dropped.
damage-lef-size-wider: $(call gds_of,fsg_a211oi_1) $(LEF_LIB)
	@$(call lef_case,fsg_a211oi_1 wider 0.48)
	@$(call lef_pins_case,LEF-0002,lef-size-wider,fsg_a211oi_1)

damage-lef-pins-swapped: $(call gds_of,fsg_a211oi_1) $(LEF_LIB)
	@$(call lef_case,fsg_a211oi_1 swap A1:A2)
	@$(call lef_pins_case,LEF-0004,lef-pins-swapped,fsg_a211oi_1)

damage-lef-pin-renamed: $(call gds_of,fsg_a211oi_1) $(LEF_LIB)
	@$(call lef_case,fsg_a211oi_1 rename A1:A9)
	@$(call lef_pins_case,LEF-0003,lef-pin-renamed,fsg_a211oi_1)

damage-lef-pin-piece-dropped: $(call gds_of,fsg_nand3_2) $(LEF_LIB)
	@$(call lef_case,fsg_nand3_2 drop B 2.7 1.0 3.1 2.1)
	@$(call lef_pins_case,LEF-0006,lef-pin-piece-dropped,fsg_nand3_2)

damage-lef-obs-dropped: $(call gds_of,fsg_nand3_2) $(LEF_LIB)
	@$(call lef_case,fsg_nand3_2 drop OBS 2.7 0.5 3.1 1.0)
	@$(call lef_pins_case,LEF-0007,lef-obs-dropped,fsg_nand3_2)

# A cell the LEF has no macro for (a test cell).
damage-lef-no-macro: $(call gds_of,$(DAMAGE_CELL)) $(LEF_LIB)
	@$(call lef_pins_case,LEF-0001,lef-no-macro,$(DAMAGE_CELL),$(LEF_LIB))

# Removed: the LEF, the GDS. Garbled: the LEF cut after the tested macro (no END LIBRARY), a LEF with
# one number of the tested macro unparsable, the GDS cut in half.
damage-lef-missing: $(call gds_of,fsg_a211oi_1)
	@$(call lef_pins_case,LEF-0008,lef-missing,fsg_a211oi_1,$(W)/$@/missing.lef)

damage-lef-gds-missing: $(LEF_LIB)
	@$(CHECK) --expect-fail LEF-0011 5-damage lef-gds-missing -- $(LEF_PIN_CHECK) $(LEF_LIB) $(W)/$@/fsg_a211oi_1.gds \
	  $(TECH)/row.json

damage-lef-truncated: $(call gds_of,fsg_a211oi_1) $(LEF_LIB)
	@rm -rf $(W)/$@ && mkdir -p $(W)/$@ && sed '/^END fsg_a211oi_1$$/q' $(LEF_LIB) > $(W)/$@/damaged.lef
	@$(call lef_pins_case,LEF-0009,lef-truncated,fsg_a211oi_1)

damage-lef-unparsed-line: $(call gds_of,fsg_a211oi_1) $(LEF_LIB)
	@rm -rf $(W)/$@ && mkdir -p $(W)/$@
	@awk '/^MACRO fsg_a211oi_1$$/ { m = 1 } m && !done && $$1 == "RECT" { sub(/RECT /, "RECT x"); done = 1 } 1' \
	  $(LEF_LIB) > $(W)/$@/damaged.lef
	@$(call lef_pins_case,LEF-0010,lef-unparsed-line,fsg_a211oi_1)

damage-lef-gds-truncated: $(call gds_of,fsg_a211oi_1) $(LEF_LIB)
	@rm -rf $(W)/$@ && mkdir -p $(W)/$@ && $(call half_of,$<) > $(W)/$@/fsg_a211oi_1.gds
	@$(CHECK) --expect-fail LEF-0012 5-damage lef-gds-truncated -- $(LEF_PIN_CHECK) $(LEF_LIB) $(W)/$@/fsg_a211oi_1.gds \
	  $(TECH)/row.json

# --- the LEF's equality ----------------------------------------------------------------------------
# Removed: the regenerated LEF missing. Garbled: the committed copy cut short.
damage-lef-regenerated-missing:
	@$(CHECK) --expect-fail TST-0011 5-damage lef-regenerated-missing -- scripts/test/same.sh $(LEF_COMMITTED) \
	  $(W)/$@/fitsize_sg13g2.lef

damage-lef-committed-truncated: $(LEF_LIB)
	@rm -rf $(W)/$@ && mkdir -p $(W)/$@ && head -n -3 $(LEF_COMMITTED) > $(W)/$@/fitsize_sg13g2.lef
	@$(CHECK) --expect-fail TST-0010 5-damage lef-committed-truncated -- scripts/test/same.sh \
	  $(W)/$@/fitsize_sg13g2.lef $<

LAYOUT_GATE_CASES := $(XOR_MOVED) damage-xor-layer-empty damage-xor-compares-nothing damage-xor-gds-missing \
  damage-xor-gds-truncated \
  check-pin-two-vias-exact damage-pin-two-vias-under check-pin-edge-exact damage-pin-edge-under \
  damage-pin-unpinned-label damage-pin-no-labels damage-pin-no-boundary damage-pin-gds-missing damage-pin-gds-truncated \
  damage-lef-size-wider damage-lef-pins-swapped damage-lef-pin-renamed damage-lef-pin-piece-dropped \
  damage-lef-obs-dropped damage-lef-no-macro damage-lef-missing damage-lef-gds-missing damage-lef-truncated \
  damage-lef-unparsed-line damage-lef-gds-truncated damage-lef-regenerated-missing damage-lef-committed-truncated
CHECK_TARGETS += $(LAYOUT_GATE_CASES)
.PHONY: $(LAYOUT_GATE_CASES)
