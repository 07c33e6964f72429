# bulwarc: `make` builds the library, `make check` runs the tests and signoff.

PYTHON ?= python3
# make's jobs, the ngspice workers of each characterisation and, halved, the strip flow's OpenROAD threads
JOBS ?= $(shell nproc)
export JOBS
MAKEFLAGS += -j$(JOBS) --no-print-directory

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.yaml))))
GDS := $(CELLS:%=build/gds/%.gds)
TABLE := rules/sg13g2.yaml rules/kit_sources.yaml
SOURCES := $(wildcard bulwarc/*.py bulwarc/kinds/*.py bulwarc/checks/*.py)

.PHONY: all views kitbench bw-strip strip strip-check datasheets strip-fault-dont-touch strip-fault-pdn strip-fault-clamp-gghv \
	strip-fault-clamp-rc strip-fault-one-row check test own-checks signoff pending commit-views commit-figures report clean

all: views bw-strip kitbench datasheets

# Python packages
build/python.ok: pyproject.toml
	@mkdir -p build
	$(PYTHON) -c "import klayout.db, yaml, pytest, liberty, numpy" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet -e ".[test]"
	@touch $@

# cells whose kind wants an extracted netlist (EXTRACTED), from the kind table; make reads this file
# back in and starts again once it is rebuilt
build/cells.mk: $(wildcard cells/*.yaml) $(SOURCES) build/python.ok
	$(PYTHON) -m bulwarc cells > $@.tmp
	@mv $@.tmp $@

ifeq ($(filter clean,$(MAKECMDGOALS)),)
include build/cells.mk
endif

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
	$(PYTHON) -m bulwarc.characterise --jobs $(JOBS) $(CELLS)
	@touch $@

build/verilog.ok: build/lib.ok
	$(PYTHON) -m bulwarc.verilog
	@touch $@

views: build/verilog.ok build/cases.ok

# planted-limit cases of signoff/cases.toml
build/cases.ok: build/rules.ok $(wildcard tests/cases/cells/*.yaml)
	$(PYTHON) -m bulwarc.cases build
	@touch $@

STRIP_RESULTS := results/ihp-sg13g2/bw_strip/base
STRIP_ODB := build/strip/$(STRIP_RESULTS)/6_final.odb
# one job at a time: some flow rules name two targets and would run twice
STRIP_FLOW = $(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk

# platform overlay of the strip: the installed ihp-sg13g2 technology with our own cells
build/platform.ok: build/views.ok $(wildcard lib/*.lib) bulwarc/platform.py $(TABLE)
	$(PYTHON) -m bulwarc.platform
	@touch $@

# the strip through OpenROAD flow scripts, from an empty run folder every time
build/strip/$(STRIP_RESULTS)/6_final.gds: build/platform.ok $(wildcard block/*)
	rm -rf build/strip
	$(STRIP_FLOW)

bw-strip: build/strip/$(STRIP_RESULTS)/6_final.gds

# A strip from a pad list (make strip STRIP=FILE) is written and built in build/strips/NAME, NAME the
# file's name, from an empty folder every time. Without STRIP, make strip builds bw_strip.
ifeq ($(STRIP),)
strip: bw-strip

strip-check: bw-strip build/python.ok
	$(PYTHON) -m bulwarc.checks.strip $(STRIP_ODB)
	$(PYTHON) -m bulwarc.checks.floorplan $(STRIP_ODB)
	$(PYTHON) -m bulwarc.checks.antennas $(STRIP_ODB)
else
STRIP_NAME := $(basename $(notdir $(STRIP)))
STRIP_RUN := build/strips/$(STRIP_NAME)
STRIP_FINAL := $(STRIP_RUN)/results/ihp-sg13g2/$(STRIP_NAME)/base/6_final.odb

strip: build/platform.ok
	rm -rf $(STRIP_RUN)
	$(PYTHON) -m bulwarc strip $(STRIP) --out $(STRIP_RUN)
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/$(STRIP_RUN)/config.mk

# the strip netlist check, the floorplan check and the antenna count on the strip that make strip built
strip-check: build/python.ok
	$(PYTHON) -m bulwarc.checks.strip $(STRIP_FINAL) --netlist $(STRIP_RUN)/$(STRIP_NAME).v \
		--supplies $(STRIP_RUN)/supplies.csv
	$(PYTHON) -m bulwarc.checks.floorplan $(STRIP_FINAL)
	$(PYTHON) -m bulwarc.checks.antennas $(STRIP_FINAL) --report $(STRIP_RUN)/report.md
endif

# planted faults of the strip, each from an empty run folder of its own, through the stage where it acts
define strip_fault
	$(PYTHON) -m bulwarc.platform
	rm -rf build/$(1)
	$(STRIP_FLOW) WORK_HOME=$(CURDIR)/build/$(1) $(2)
endef

strip-fault-dont-touch:
	$(call strip_fault,$@,3_3_place_gp)

strip-fault-pdn strip-fault-clamp-gghv strip-fault-clamp-rc:
	$(call strip_fault,$@,2_4_floorplan_pdn)

# Signoff's routed check reads build/strip, so the one-row domain is built there, in signoff's copy.
strip-fault-one-row:
	$(call strip_fault,strip,)

# the kit's cells of the kit comparison, extracted from the kit's own layout and characterised on our bench
# into build/kitbench. Each waits for our own step of the same kind, so that two signoff runs or two
# characterisations never share the cores.
build/kitcells.ok: signoff/kitcells.toml | build/extracted.ok
	signoff extract signoff/kitcells.toml
	@touch $@

build/kitbench.ok: build/kitcells.ok $(SOURCES) signoff/bulwarc.limits.toml | build/lib.ok
	$(PYTHON) -m bulwarc.kitbench --jobs $(JOBS)
	@touch $@

kitbench: build/kitbench.ok

HAND := build/hand/figures.csv

# hand figures beside every bench row, from the hand modules without the cells' netlists
$(HAND): signoff/bulwarc.limits.toml $(wildcard cells/*.yaml) $(SOURCES) build/python.ok
	$(PYTHON) -m bulwarc.datasheets hand --jobs $(JOBS)

# one page a cell with its layout picture, and the index, from the committed views, reports and figure table,
# and the kit comparison on our bench
build/datasheets.ok: $(HAND) build/views.ok build/kitbench.ok doc/datasheets/figures.csv doc/reports/access.md \
		signoff/bulwarc.toml $(wildcard lib/*.lib lef/*.lef) $(TABLE)
	$(PYTHON) -m bulwarc.datasheets pages
	@touch $@

datasheets: build/datasheets.ok

# the kit comparison, rerun after a change that moves the Liberty, then committed
report: build/lib.ok build/kitbench.ok
	$(PYTHON) -m bulwarc.kitcompare --out doc/reports/kit-comparison.md \
		--run "make report at commit $$(git rev-parse --short HEAD), Liberty from make"

# the pages read the committed views, so they are built and copied again once the views are in place
commit-views: views
	$(PYTHON) -m bulwarc commit-views
	$(MAKE) datasheets
	$(PYTHON) -m bulwarc commit-views

# the bench figures of the last library run, once their moves are understood; then make and make commit-views
commit-figures:
	cp build/figures.csv doc/datasheets/figures.csv

test: build/python.ok
	$(PYTHON) -m pytest -q tests

# the library with its strip, and the planted-limit cases, each whole. The bench figures of the library run are
# compared with the committed table right after it, even when the run fails.
signoff: views bw-strip
	signoff run signoff/bulwarc.toml; status=$$?; $(PYTHON) -m bulwarc.datasheets figures || status=1; exit $$status
	signoff run signoff/cases.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# own checks: the routed strip against bw_strip.v, its floorplan, its antenna count and its wide-line space, then rings,
# LU.a distance, contact arrays, wide-line space in every abutted pair and pin access on every built cell, and
# bw_clamp_gghv's rows, which signoff does not judge (signoff/pending)
own-checks: views bw-strip
	$(PYTHON) -m bulwarc.checks.strip $(STRIP_ODB)
	$(PYTHON) -m bulwarc.checks.floorplan $(STRIP_ODB)
	$(PYTHON) -m bulwarc.checks.antennas $(STRIP_ODB)
	$(PYTHON) -m bulwarc.checks.widespace --routed build/strip/$(STRIP_RESULTS)/6_final.gds
	$(PYTHON) -m bulwarc.checks.rings
	$(PYTHON) -m bulwarc.checks.latchup
	$(PYTHON) -m bulwarc.checks.arrays
	$(PYTHON) -m bulwarc.checks.widespace
	$(PYTHON) -m bulwarc.checks.access
	$(PYTHON) -m bulwarc.clamp_gghv --rows

# tests first, then our checks and signoff, so that the logs do not interleave
check: views bw-strip kitbench datasheets build/python.ok
	$(MAKE) test
	$(MAKE) own-checks
	$(MAKE) signoff
	@$(MAKE) pending

clean:
	rm -rf build
