PYTHON ?= python3
# the layout rules run on the KLayout module of the machine's EDA Python where there is one
RULES_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KITS ?= sky130
CONFIGS ?= $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all install layouts schematics rules picture sizing equations test signoff clean

all: install layouts schematics picture

install:
	@$(PYTHON) -c "import finmatch, gdstk" 2>/dev/null || $(PYTHON) -m pip install -q -e ".[test]"

# the primitives' own cells, the COA's group cells with their sizes, then the block
layouts:
	@for kit in $(KITS); do $(PYTHON) designs/prims/build.py $$kit || exit 1; done
	@for kit in $(KITS); do $(PYTHON) designs/coa/groups.py $$kit || exit 1; done
	@for kit in $(KITS); do $(PYTHON) designs/coa/layout.py $$kit || exit 1; done

schematics:
	@for kit in $(KITS); do $(PYTHON) designs/coa/schematic.py $$kit || exit 1; done

# Centroid, dummies and guard ring on every layout in build/gds, by its rule file
rules:
	PYTHONPATH=$(CURDIR) $(RULES_PYTHON) -m finmatch.rules build/gds

# Pictures of the placed COA, whole and with only its metal3 to metal4 routes and pin labels
picture:
	@if [ -f build/gds/coa.gds ]; then \
		PYTHONPATH=$(CURDIR) $(RULES_PYTHON) -m finmatch.picture build/gds/coa.gds build/coa.png build/coa_routes.png; \
	else \
		echo "picture: no block yet, build/gds/coa.gds is not built"; \
	fi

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
