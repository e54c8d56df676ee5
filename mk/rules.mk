# Own check of LU.b and the wide-metal spacing on the drawn blocks
# Under signoff the block's netlist is given too, and must be of the same block.

RULES_BLOCKS := xo_core xo_dac

.PHONY: rules $(RULES_BLOCKS:%=rules-%)

rules: $(RULES_BLOCKS:%=rules-%)

$(RULES_BLOCKS:%=rules-%): rules-%:
	@test -n "$(PYTHON_EXE)" || { echo "rules: PYTHON_EXE is not set" >&2; exit 1; }
	@test -f build/layout/$*.gds || { echo "rules: build/layout/$*.gds is missing" >&2; exit 1; }
	@echo "$*: build/layout/$*.gds"
	@$(PYTHON_EXE) layout/rules.py build/layout/$*.gds $* $(if $(SIGNOFF_NETLIST),--netlist $(SIGNOFF_NETLIST))
