# The with/without comparison: each design of our own under tests/cases/compare/ (DESIGN.v, .sdc, .mk)
# synthesized by Yosys from RTL and built by the flow to its end four times: with the kit's cells only
# (kit) and with ours added (fsg), each with the flow's speed script (its default synthesis, ABC_AREA=0)
# and with its area script (ABC_AREA=1). The report (reports/compare.md) gives area, worst slack, power
# and our cells of every build, each recomputed independently, and judges fsg against kit.
COMPARE := $(BUILD)/compare
COMPARE_CASES := tests/cases/compare
COMPARE_REPORT := reports/compare.md
# The larger design first: make -j starts its longer builds first (the report orders them by name).
COMPARE_DESIGNS := mul16 cmp_alu
COMPARE_BUILDS := $(foreach d,$(COMPARE_DESIGNS),$(foreach l,kit fsg,$(foreach s,speed area,$(d)-$(l)-$(s))))
# Flows at once, each on one thread (BLOCK_CORES).
COMPARE_JOBS ?= 2
compare_work = $(CURDIR)/$(COMPARE)/$(1)
# $(call compare_part,N,BUILD): the build's design (1), cells (2: kit, fsg) or script (3: speed, area).
compare_part = $(word $(1),$(subst -, ,$(2)))

.PHONY: compare compare-report $(addprefix compare-,$(COMPARE_BUILDS))
compare: tool ## build the comparison designs with the kit's cells only and with ours added, speed and area scripts (reports/compare.md)
	@$(BLOCK_SUBMAKE) -j$(COMPARE_JOBS) $(addprefix compare-,$(COMPARE_BUILDS)) CELLS="$(BLOCK_LIST)"
	@$(BLOCK_SUBMAKE) compare-report COMPARE_COMMAND="make compare COMPARE_JOBS=$(COMPARE_JOBS)"

# The report alone, from the builds that are there (each figure recomputed again); it names the run
# that wrote it (COMPARE_COMMAND).
COMPARE_COMMAND ?= make compare-report
compare-report: ## reports/compare.md again from the builds of `make compare` that are there
	@python3 scripts/block/compare_report.py --kit-lib $(KIT_LIB) --fsg-lib $(firstword $(BLOCK_TYP_LIB)) \
	  --kit-lef $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef --fsg-lef $(LEF_LIB) \
	  $(foreach d,$(sort $(COMPARE_DESIGNS)),--design $(d)=$(COMPARE_CASES)/$(d).v) --out $(COMPARE_REPORT) \
	  --command "$(COMPARE_COMMAND)" --flow-threads $(BLOCK_CORES) \
	  $(foreach b,$(COMPARE_BUILDS),$(b)=$(call compare_work,$(b)))
	@echo "compare: wrote $(COMPARE_REPORT)"

# Each build from scratch, its seconds beside it.
$(addprefix compare-,$(COMPARE_BUILDS)): compare-%: $$(if $$(findstring -fsg-,$$*),block-inputs)
	@rm -rf $(call compare_work,$*) && mkdir -p $(call compare_work,$*)
	@start=$$(date +%s.%N); \
	$(call orfs,$(COMPARE_CASES)/$(call compare_part,1,$*).mk,$(call compare_work,$*),$(if \
	  $(filter fsg,$(call compare_part,2,$*)),$(FSG_VIEWS)) ABC_AREA=$(if $(filter area,$(call compare_part,3,$*)),1,0)) \
	  > $(call compare_work,$*)/flow.log 2>&1 || \
	  { tail -n 30 $(call compare_work,$*)/flow.log; echo "BLK-0030: the $* build failed, see $(call compare_work,$*)/flow.log"; exit 1; }; \
	echo "$$(date +%s.%N) - $$start" | bc > $(call compare_work,$*)/flow.seconds; \
	printf 'compare  %s build: %.0f s\n' $* $$(cat $(call compare_work,$*)/flow.seconds)
