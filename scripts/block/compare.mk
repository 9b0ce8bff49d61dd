# The with/without comparison: tests/cases/compare/cmp_alu.v synthesized by Yosys and built by the flow
# twice, with the kit's cells only (kit) and with ours added (fsg); the report (reports/compare.md)
# gives area, worst slack and power of both, each recomputed independently.
COMPARE := $(BUILD)/compare
COMPARE_CONFIG := tests/cases/compare/config.mk
COMPARE_REPORT := reports/compare.md
compare_work = $(CURDIR)/$(COMPARE)/$(1)
compare_results = $(call compare_work,$(1))/results/ihp-sg13g2/cmp_alu/base

.PHONY: compare compare-kit compare-fsg
compare: tool ## build the comparison design with the kit's cells only and with ours added (reports/compare.md)
	@$(BLOCK_SUBMAKE) -j2 compare-kit compare-fsg CELLS="$(BLOCK_LIST)"
	@python3 scripts/block/compare_report.py --kit-lib $(KIT_LIB) --fsg-lib $(firstword $(BLOCK_TYP_LIB)) \
	  --kit-lef $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef --fsg-lef $(LEF_LIB) \
	  --design tests/cases/compare/cmp_alu.v --out $(COMPARE_REPORT) \
	  kit=$(call compare_work,kit) fsg=$(call compare_work,fsg)
	@echo "compare: wrote $(COMPARE_REPORT)"

# Each build from scratch, its seconds beside it.
compare-kit compare-fsg: compare-%: $$(if $$(filter fsg,$$*),block-inputs)
	@rm -rf $(call compare_work,$*) && mkdir -p $(call compare_work,$*)
	@start=$$(date +%s.%N); \
	$(call orfs,$(COMPARE_CONFIG),$(call compare_work,$*),$(if $(filter fsg,$*),$(FSG_VIEWS))) \
	  > $(call compare_work,$*)/flow.log 2>&1 || \
	  { tail -n 30 $(call compare_work,$*)/flow.log; echo "BLK-0030: the $* build failed, see $(call compare_work,$*)/flow.log"; exit 1; }; \
	echo "$$(date +%s.%N) - $$start" | bc > $(call compare_work,$*)/flow.seconds; \
	printf 'compare  %s build: %.0f s\n' $* $$(cat $(call compare_work,$*)/flow.seconds)
