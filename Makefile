PYTHON ?= python3
KITS ?= sky130
CONFIGS ?= $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all install layouts schematics sizing equations test signoff clean

all: install layouts schematics

install:
	@$(PYTHON) -c "import finmatch, gdstk" 2>/dev/null || $(PYTHON) -m pip install -q -e ".[test]"

layouts:
	@for kit in $(KITS); do $(PYTHON) designs/prims/build.py $$kit || exit 1; done

schematics:
	@for kit in $(KITS); do $(PYTHON) designs/coa/schematic.py $$kit || exit 1; done

# Rewrites designs/coa/sky130.toml and doc/coa_sizing_sky130.md, both committed
sizing:
	$(PYTHON) designs/coa/sizing.py

# Rewrites doc/coa_equations.md, committed
equations: schematics
	$(PYTHON) designs/coa/equations.py $(if $(WORKERS),--workers $(WORKERS))

test: install
	$(PYTHON) -m pytest -q tests

signoff:
	scripts/signoff-all $(CONFIGS)

clean:
	rm -rf build spec
