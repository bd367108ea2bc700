PYTHON ?= python3
# the layout rules run on the KLayout module of the machine's EDA Python where there is one
RULES_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KITS ?= sky130
CONFIGS ?= $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

# the targets of all run in order (install before the layouts, the layouts before
# their pictures), also under make -j
.NOTPARALLEL:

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

# Pictures of the placed COA, whole and with only its metal3 to metal4 routes and
# pin labels, then its inputs at the bottom and its compensation at the top
PICTURE = PYTHONPATH=$(CURDIR) $(RULES_PYTHON) -m finmatch.picture
PICTURE_NETS = --kit sky130 --labels inp inn a b zp zn outp outn vdd vss iref
picture:
	$(PICTURE) build/gds/coa.gds build/coa.png build/coa_routes.png $(PICTURE_NETS)
	$(PICTURE) build/gds/coa.gds build/coa_inputs.png build/coa_inputs_routes.png $(PICTURE_NETS) --window -70 -2 70 60
	$(PICTURE) build/gds/coa.gds build/coa_top.png build/coa_top_routes.png $(PICTURE_NETS) --window -86 635 88 834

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
