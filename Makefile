# bulwarc: `make` builds the library, `make check` runs the tests and signoff.

PYTHON ?= python3
MAKEFLAGS += -j$(shell nproc) --no-print-directory

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.yaml))))
EXTRACTED := $(sort $(basename $(notdir $(shell grep -lE "^kind: (logic|esd)" cells/*.yaml))))
CHARACTERISED := $(sort $(basename $(notdir $(shell grep -lE "^kind: (tap|fill|logic|esd)" cells/*.yaml))))
GDS := $(CELLS:%=build/gds/%.gds)
TABLE := rules/sg13g2.yaml rules/kit_sources.yaml
SOURCES := $(wildcard bulwarc/*.py bulwarc/checks/*.py)

.PHONY: all views check test own-checks signoff pending commit-views report clean

all: views

# Python packages
build/python.ok: pyproject.toml
	@mkdir -p build
	$(PYTHON) -c "import klayout.db, yaml, pytest, liberty, numpy" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet -e ".[test]"
	@touch $@

# rule table against the kit
build/rules.ok: $(TABLE) $(SOURCES) build/python.ok
	$(PYTHON) -m bulwarc rules check > build/rules.report
	@touch $@

# layouts
build/gds/%.gds: cells/%.yaml build/rules.ok
	$(PYTHON) -m bulwarc build $*

# CDL, LEF, SITE and template page
build/views.ok: $(GDS)
	$(PYTHON) -m bulwarc views
	@touch $@

# netlists that signoff simulates, in one call because each run of signoff clears its own folder
build/extracted.ok: build/views.ok $(EXTRACTED:%=cdl/%.cdl)
	signoff extract signoff/bulwarc.toml $(EXTRACTED)
	@touch $@

# Liberty at every corner, then Verilog with delays from the typical one
build/lib.ok: build/extracted.ok
	$(PYTHON) -m bulwarc.characterise $(CHARACTERISED)
	@touch $@

build/verilog.ok: build/lib.ok
	$(PYTHON) -m bulwarc.verilog
	@touch $@

views: build/verilog.ok build/cases.ok

# planted-limit cases of signoff/cases.toml
build/cases.ok: build/rules.ok $(wildcard tests/cases/cells/*.yaml)
	$(PYTHON) -m bulwarc.cases build
	@touch $@

# the kit comparison, rerun after a change that moves the Liberty, then committed
report: build/lib.ok
	$(PYTHON) -m bulwarc.kitcompare --out doc/reports/kit-comparison.md \
		--run "make report at commit $$(git rev-parse --short HEAD), Liberty from make"

commit-views: views
	$(PYTHON) -m bulwarc commit-views

test: build/python.ok
	$(PYTHON) -m pytest -q tests

# the library and the planted-limit cases, each whole
signoff: views
	signoff run signoff/bulwarc.toml
	signoff run signoff/cases.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# own checks on every built cell: rings, LU.a distance, contact arrays and pin access
own-checks: views
	$(PYTHON) -m bulwarc.checks.rings
	$(PYTHON) -m bulwarc.checks.latchup
	$(PYTHON) -m bulwarc.checks.arrays
	$(PYTHON) -m bulwarc.checks.access

# tests first, then our checks and signoff, so that the logs do not interleave
check: views build/python.ok
	$(MAKE) test
	$(MAKE) own-checks
	$(MAKE) signoff
	@$(MAKE) pending

clean:
	rm -rf build
