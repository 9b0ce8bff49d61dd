# Missing tools. The set-up check (scripts/deps.sh) that `make` and `make test` run first: a machine
# without one of the tools, the kit, KLayout's Python module or OpenROAD-flow-scripts must stop there,
# with its ID. A check run on its own (a make target) must fail with its own ID as well, never pass or
# end in a traceback: each gate that starts a tool is run once without it.
.PHONY: damage-deps-tool-missing damage-deps-kit-missing damage-deps-python-missing damage-deps-flow-missing
damage-deps-tool-missing:
	@$(CHECK) --expect-fail "DEP-0001: required tool 'magic'" 5-damage deps-tool-missing -- \
	  scripts/test/without_tool.sh magic $(W)/deps/no-magic -- scripts/deps.sh

damage-deps-kit-missing:
	@$(CHECK) --expect-fail DEP-0002 5-damage deps-kit-missing -- env PDK_ROOT=$(CURDIR)/$(W)/deps/nokit scripts/deps.sh

damage-deps-python-missing:
	@$(CHECK) --expect-fail DEP-0006 5-damage deps-python-missing -- env PYTHON_EXE=python3-nokit scripts/deps.sh

damage-deps-flow-missing:
	@$(CHECK) --expect-fail DEP-0007 5-damage deps-flow-missing -- env FLOW_HOME=$(CURDIR)/$(W)/deps/noflow scripts/deps.sh

CHECK_TARGETS += damage-deps-tool-missing damage-deps-kit-missing damage-deps-python-missing damage-deps-flow-missing

# Each gate's own tool taken away (scripts/test/without_tool.sh): the Liberty re-simulation without
# OpenSTA and without VACASK, the step governor and the Liberty read without theirs. VACASK lies in the
# project's venv (scripts/deps.sh), not on PATH: a copy of the scripts outside the tree, whose build/ holds
# none, runs without it.
TOOL_CELL := fsg_a211oi_1
.PHONY: damage-liberty-resim-no-sta damage-liberty-resim-no-vacask damage-stepgov-no-ngspice damage-stepgov-no-vacask damage-liberty-read-no-sta
damage-liberty-resim-no-sta: $(call kpex_of,$(TOOL_CELL))
	@$(CHECK) --expect-fail CHR-0019 5-damage liberty-resim-no-sta -- \
	  scripts/test/without_tool.sh sta $(W)/no-sta/path -- scripts/char/verify.py \
	  $(CELLS_DIR)/$(TOOL_CELL) $< tt $(call liberty_of,tt) $(W)/no-sta/resim

damage-liberty-resim-no-vacask: $(call kpex_of,$(TOOL_CELL))
	@rm -rf $(W)/no-vacask && mkdir -p $(W)/no-vacask && cp -r scripts $(W)/no-vacask/
	@$(CHECK) --expect-fail VAC-0001 5-damage liberty-resim-no-vacask -- $(W)/no-vacask/scripts/char/verify.py \
	  $(CELLS_DIR)/$(TOOL_CELL) $< tt $(call liberty_of,tt) $(W)/no-vacask/resim

damage-stepgov-no-vacask: $(GOVERNOR)
	@rm -rf $(W)/no-vacask-stepgov && mkdir -p $(W)/no-vacask-stepgov && cp -r scripts $(W)/no-vacask-stepgov/
	@$(CHECK) --expect-fail CHR-0036 5-damage step-governor-no-vacask -- \
	  $(W)/no-vacask-stepgov/scripts/char/stepgov_check.py $< $(W)/no-vacask-stepgov/run

damage-stepgov-no-ngspice: $(GOVERNOR)
	@$(CHECK) --expect-fail CHR-0035 5-damage step-governor-no-ngspice -- \
	  scripts/test/without_tool.sh ngspice $(W)/no-ngspice-stepgov/path -- scripts/char/stepgov_check.py $< $(W)/no-ngspice-stepgov/run

damage-liberty-read-no-sta:
	@$(CHECK) --expect-fail LIB-0021 5-damage liberty-read-no-sta -- \
	  scripts/test/without_tool.sh sta $(W)/no-sta-read/path -- scripts/char/liberty_read.sh $(call liberty_of,tt) "$(strip $(CELLS))"

CHECK_TARGETS += damage-liberty-resim-no-sta damage-liberty-resim-no-vacask damage-stepgov-no-ngspice damage-stepgov-no-vacask \
  damage-liberty-read-no-sta
