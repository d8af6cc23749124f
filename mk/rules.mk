# Layout rule check targets

RULES_GDS := build/layout/reatio_osc.gds

.PHONY: rules rules-test

rules-test:
	tclsh tests/rules.test

# The script fails on a missing GDS, so this target never passes before the oscillators are drawn.
rules:
	@test -n "$(PYTHON_EXE)" || { echo "rules: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $(RULES_GDS) --top reatio_osc --report build/layout/reatio_osc.rules.txt
