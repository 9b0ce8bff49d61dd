# The no-skips gate (scripts/test/no_skips.py, check-no-skips in the Makefile) and `make release`, each
# on one planted fault that must fail with its own ID.
NS := $(W)/no-skips
# $(call ns_tree,DIR): a copy of the tree's makefiles (the Makefile and scripts/ copied, everything else
# linked), for a fault planted in what make reads.
ns_tree = rm -rf $(1) && mkdir -p $(1) && cp -r Makefile scripts $(1)/ && \
  for f in $(filter-out Makefile scripts,$(wildcard *)); do ln -s $(CURDIR)/$$f $(1)/$$f; done
NS_PLANTED = scripts/test/gates/zz-planted.mk

# The copy as it is passes: each planted copy below differs from the tree by its fault alone.
check-no-skips-tree-copy:
	@$(call ns_tree,$(NS)/copy)
	@$(CHECK) 0-list no-skips-tree-copy -- $(call NO_SKIPS,-C $(NS)/copy,$(CHECKS_RUN))

# A check left out of the run list: one of block.mk; the second target of a rule line shared with a check
# that runs; check-liberty/% while check-liberty-read/% runs (a name that begins another is not it).
damage-no-skips-block-left-out:
	@$(CHECK) --expect-fail 'TST-0001: scripts/block/block.mk: block-drc ' 5-damage list-block-check-left-out -- \
	  $(call NO_SKIPS,,$(filter-out block-drc,$(CHECKS_RUN)))

damage-no-skips-shared-rule-left-out:
	@$(CHECK) --expect-fail 'TST-0001: Makefile: damage-pin-window-under ' 5-damage list-shared-rule-left-out -- \
	  $(call NO_SKIPS,,$(filter-out damage-pin-window-under,$(CHECKS_RUN)))

damage-no-skips-prefix-left-out:
	@$(CHECK) --expect-fail 'TST-0001: Makefile: check-liberty/% ' 5-damage list-prefix-left-out -- \
	  $(call NO_SKIPS,,$(filter-out check-liberty/%,$(CHECKS_RUN)))

# A fragment under scripts/test/gates/ with a check that nothing runs.
damage-no-skips-gate-fragment:
	@$(call ns_tree,$(NS)/fragment)
	@printf 'check-planted:\n\t@$$(CHECK) 0-list planted -- true\n' > $(NS)/fragment/$(NS_PLANTED)
	@$(CHECK) --expect-fail 'TST-0001: $(NS_PLANTED): check-planted ' 5-damage list-gate-fragment -- \
	  $(call NO_SKIPS,-C $(NS)/fragment,$(CHECKS_RUN))

# check-no-skips's own recipe made to swallow its failure.
damage-no-skips-swallowed:
	@$(call ns_tree,$(NS)/swallowed)
	@sed -i '/^\t@$$(CHECK) 0-list no-skips -- /s/$$/ || true/' $(NS)/swallowed/Makefile
	@$(CHECK) --expect-fail 'TST-0003: Makefile: check-no-skips ' 5-damage list-swallowed -- \
	  $(call NO_SKIPS,-C $(NS)/swallowed,$(CHECKS_RUN))

# A run item that is no check (its recipe writes no result).
damage-no-skips-not-a-check:
	@$(CHECK) --expect-fail 'TST-0055: help ' 5-damage list-not-a-check -- $(call NO_SKIPS,,$(CHECKS_RUN) help)

# The list: removed, without its header row, with a row of three fields.
damage-no-skips-list-missing:
	@mkdir -p $(NS) && rm -f $(NS)/missing.md
	@$(CHECK) --expect-fail TST-0050 5-damage list-missing -- $(call NO_SKIPS,,$(CHECKS_RUN),$(NS)/missing.md)

damage-no-skips-list-no-header:
	@mkdir -p $(NS) && sed '/^| *figure *|/d' NOT_YET_MET.md > $(NS)/no-header.md
	@$(CHECK) --expect-fail TST-0054 5-damage list-no-header -- $(call NO_SKIPS,,$(CHECKS_RUN),$(NS)/no-header.md)

damage-no-skips-list-row:
	@mkdir -p $(NS) && sed -n '1,/^|---/p' NOT_YET_MET.md > $(NS)/row.md && echo '| a figure | 1 | 2 |' >> $(NS)/row.md
	@$(CHECK) --expect-fail TST-0004 5-damage list-row-three-fields -- $(call NO_SKIPS,,$(CHECKS_RUN),$(NS)/row.md)

# What make reads: an included makefile removed; the Makefile with a line that does not parse; make's
# database cut short (make's output through head); a Makefile with nothing in it (no check at all).
damage-no-skips-makefile-missing:
	@$(call ns_tree,$(NS)/missing) && rm $(NS)/missing/scripts/block/compare.mk
	@$(CHECK) --expect-fail 'TST-0051: Makefile reads scripts/block/compare.mk' 5-damage list-makefile-missing -- \
	  $(call NO_SKIPS,-C $(NS)/missing,$(CHECKS_RUN))

damage-no-skips-makefile-garbled:
	@$(call ns_tree,$(NS)/garbled) && echo 'a line that does not parse' >> $(NS)/garbled/Makefile
	@$(CHECK) --expect-fail TST-0052 5-damage list-makefile-garbled -- $(call NO_SKIPS,-C $(NS)/garbled,$(CHECKS_RUN))

damage-no-skips-database-cut:
	@mkdir -p $(NS)/cut-bin && printf '#!/bin/sh\n%s "$$@" | head -n 2000\n' "$$(command -v make)" > $(NS)/cut-bin/make
	@chmod +x $(NS)/cut-bin/make
	@$(CHECK) --expect-fail TST-0056 5-damage list-database-cut -- env PATH=$(abspath $(NS))/cut-bin:$$PATH \
	  $(call NO_SKIPS,,$(CHECKS_RUN))

damage-no-skips-no-check:
	@$(call ns_tree,$(NS)/empty) && : > $(NS)/empty/Makefile
	@$(CHECK) --expect-fail TST-0053 5-damage list-no-check -- $(call NO_SKIPS,-C $(NS)/empty,$(CHECKS_RUN))

# `make release` on a list removed, and on one without its header row (and no row: only the header
# check can refuse it).
damage-release-list-missing:
	@mkdir -p $(W)/damage-release-missing && rm -f $(W)/damage-release-missing/list.md
	@$(CHECK) --expect-fail REL-0003 5-damage release-list-missing -- $(RELEASE_CASE) \
	  NOT_YET_MET=$(W)/damage-release-missing/list.md

damage-release-no-header:
	@mkdir -p $(W)/damage-release-no-header
	@sed -n '1,/^|---/p' NOT_YET_MET.md | sed '/^| *figure *|/d' > $(W)/damage-release-no-header/list.md
	@$(CHECK) --expect-fail REL-0004 5-damage release-no-header -- $(RELEASE_CASE) \
	  NOT_YET_MET=$(W)/damage-release-no-header/list.md

NS_CASES := check-no-skips-tree-copy damage-no-skips-block-left-out damage-no-skips-shared-rule-left-out \
        damage-no-skips-prefix-left-out damage-no-skips-gate-fragment damage-no-skips-swallowed \
        damage-no-skips-not-a-check damage-no-skips-list-missing damage-no-skips-list-no-header \
        damage-no-skips-list-row damage-no-skips-makefile-missing damage-no-skips-makefile-garbled \
        damage-no-skips-database-cut damage-no-skips-no-check damage-release-list-missing damage-release-no-header
CHECK_TARGETS += $(NS_CASES)
.PHONY: $(NS_CASES)

# One cell's check of a per-cell kind left out while every other cell's runs (a kind matched exactly,
# but for fewer cells than it has).
.PHONY: damage-no-skips-one-cell-left-out
damage-no-skips-one-cell-left-out:
	@$(CHECK) --expect-fail 'TST-0057: check-drc/% runs for' 5-damage no-skips-one-cell-left-out -- \
	  $(call NO_SKIPS,,$(filter-out check-drc/fsg_nand2_1,$(CHECKS_RUN)))
CHECK_TARGETS += damage-no-skips-one-cell-left-out
