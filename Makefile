# bulwarc: `make` builds the library, `make check` runs the tests and signoff.

PYTHON ?= python3
MAKEFLAGS += -j$(shell nproc) --no-print-directory

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.yaml))))
GDS := $(CELLS:%=build/gds/%.gds)
TABLE := rules/sg13g2.yaml rules/kit_sources.yaml
SOURCES := $(wildcard bulwarc/*.py)

.PHONY: all views check test signoff pending commit-views clean

all: views

# Python packages
build/python.ok: pyproject.toml
	@mkdir -p build
	$(PYTHON) -c "import klayout.db, yaml, pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet -e ".[test]"
	@touch $@

# rule table against the kit
build/rules.ok: $(TABLE) $(SOURCES) build/python.ok
	$(PYTHON) -m bulwarc rules check > build/rules.report
	@touch $@

# layouts
build/gds/%.gds: cells/%.yaml build/rules.ok
	$(PYTHON) -m bulwarc build $*

# CDL, LEF, SITE and template page
views: $(GDS)
	$(PYTHON) -m bulwarc views

commit-views: views
	$(PYTHON) -m bulwarc commit-views

test: build/python.ok
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/bulwarc.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# tests first, then signoff, so that the logs do not interleave
check: views build/python.ok
	$(MAKE) test
	$(MAKE) signoff
	@$(MAKE) pending

clean:
	rm -rf build
