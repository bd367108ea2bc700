PYTHON ?= python3
KITS ?= sky130
CONFIGS ?= $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all install layouts test signoff clean

all: install layouts

install:
	@$(PYTHON) -c "import finmatch, gdstk" 2>/dev/null || $(PYTHON) -m pip install -q -e ".[test]"

layouts:
	@for kit in $(KITS); do $(PYTHON) designs/prims/build.py $$kit || exit 1; done

test: install
	$(PYTHON) -m pytest -q tests

signoff:
	scripts/signoff-all $(CONFIGS)

clean:
	rm -rf build spec
