# ---------------------------------------------------------------------------
# Makefile  views, checks and sign-off of angtrim
# ---------------------------------------------------------------------------

SIGNOFF ?= signoff
KITS    := sky130A

# The packages go into a virtual environment of the checkout, which the
# first target that needs Python makes. Sign-off runs the bench scripts
# with the python3 of PATH, so that one is the environment's too.
VENV    := .venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.DEFAULT_GOAL := all

MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)

SOURCES := $(wildcard angtrim/*.py angtrim/backends/*.py) kits/sky130A.yaml

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# ---------------------------------------------------------------------------
# Cells per kit
# ---------------------------------------------------------------------------

# A block file that names a primitive or holds a layout section has a
# layout; the others are circuits, built as netlists until theirs exists.
SKY130_BLOCKS   := $(wildcard blocks/sky130A/*.yaml)
SKY130_CELLS    := $(basename $(notdir $(shell grep -l -E '^(primitive|layout):' $(SKY130_BLOCKS))))
SKY130_CIRCUITS := $(basename $(notdir $(filter-out $(SKY130_CELLS:%=blocks/sky130A/%.yaml),$(SKY130_BLOCKS))))
SKY130_BUILD    := build/sky130A
SKY130_GDS      := $(SKY130_CELLS:%=$(SKY130_BUILD)/%.gds)
SKY130_NETLISTS := $(SKY130_CIRCUITS:%=$(SKY130_BUILD)/%.spice)
SKY130_VIEWS    := $(SKY130_CELLS:%=views/sky130A/%.spice) $(SKY130_CIRCUITS:%=views/sky130A/%.spice)

.PHONY: all sky130A views match test check signoff pending regions mc biasmc budget handmodel area pictures clean distclean

all: $(KITS)

sky130A: $(SKY130_GDS) $(foreach ext,tcl spice match.json,$(SKY130_CELLS:%=$(SKY130_BUILD)/%.$(ext))) \
		$(SKY130_NETLISTS)

$(SKY130_BUILD)/%.tcl $(SKY130_BUILD)/%.spice $(SKY130_BUILD)/%.match.json &: \
		blocks/sky130A/%.yaml templates/%.spice.j2 $(SOURCES) | $(STAMP)
	$(PYTHON) -m angtrim.build $< --out $(SKY130_BUILD)

# The top cell draws every block and its netlist holds theirs, so it
# follows every block file and template.
$(SKY130_BUILD)/vthref.tcl $(SKY130_BUILD)/vthref.spice $(SKY130_BUILD)/vthref.match.json: \
		$(SKY130_BLOCKS) $(wildcard templates/*.spice.j2)

# A circuit's netlist holds those of its blocks, so it follows every block
# file and template.
$(SKY130_NETLISTS): $(SKY130_BUILD)/%.spice: blocks/sky130A/%.yaml $(SKY130_BLOCKS) \
		$(wildcard templates/*.spice.j2) $(SOURCES) | $(STAMP)
	$(PYTHON) -m angtrim.build $< --out $(SKY130_BUILD)

# Magic exits 0 even when it cannot write, so the GDS itself is tested. It
# crashes when HOME is unset, so it gets the build folder in that case.
$(SKY130_BUILD)/%.gds: $(SKY130_BUILD)/%.tcl
	rm -f $@
	HOME="$${HOME:-$(CURDIR)/$(SKY130_BUILD)}" $(MAGIC) $< > $(SKY130_BUILD)/$*.magic.log 2>&1
	test -s $@ || { tail -20 $(SKY130_BUILD)/$*.magic.log; exit 1; }

# ---------------------------------------------------------------------------
# Committed views
# ---------------------------------------------------------------------------

# The swept benches hold the nets of the committed view, so their
# nodeset files follow it.
views: $(SKY130_VIEWS) | $(STAMP)
	$(PYTHON) benches/nodeset.py

views/sky130A/%.spice: $(SKY130_BUILD)/%.spice
	mkdir -p $(dir $@)
	cp $< $@

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

match: $(SKY130_GDS) $(SKY130_CELLS:%=$(SKY130_BUILD)/%.match.json) | $(STAMP)
	$(PYTHON) -m angtrim.checks.matching --kit kits/sky130A.yaml --all $(SKY130_BUILD)
	$(PYTHON) -m angtrim.checks.hvntm --kit kits/sky130A.yaml --all $(SKY130_BUILD)

test: | $(STAMP)
	$(PYTHON) -m pytest -q

# Thesis relations against the operating point, the M1B fault's catch
handmodel: | $(STAMP)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_handmodel.py

signoff: all
	$(SIGNOFF) run signoff/vthref_sky130.toml

pending:
	@cat signoff/pending

# Every transistor of the schematic at ss, -40 °C and 2.7 V, both resistor
# corners. The report is written before the exit status is known, so a
# failing run still leaves its tables.
regions: | $(STAMP)
	$(PYTHON) -m angtrim.regions --process ss --temp -40 --vdd 2.7 --resistor both \
		--out doc/region_report.rst

# Mismatch of the untrimmed vref with more samples than sign-off draws. The
# statistic fails above 3 sigma/mean of 2 %.
mc: | $(STAMP)
	$(SIGNOFF) sim signoff/vthref_sky130.toml vref --samples 300 -j 2 --out build/signoff/mc
	$(PYTHON) benches/mc_stats.py build/signoff/mc/spec/vref --samples 300

# Spread of the bias sinks at 0.6 V over 300 samples, split into the part
# common to the four outputs and the part between them. The statistic fails
# while the worst output is above sigma/mean of 1 %, as its stretch rows do.
biasmc: | $(STAMP)
	$(SIGNOFF) sim signoff/vthref_sky130.toml bias --schematic --samples 300 -j 2 \
		--out build/signoff/bias_mc
	$(PYTHON) benches/bias_split.py build/signoff/bias_mc/spec/bias --samples 300

# Picture of the top cell in the layout document
pictures: $(SKY130_BUILD)/vthref.gds | $(STAMP)
	$(PYTHON) -m angtrim.picture $< --out doc/figures/vthref.png

# Drawn area of every set and block, and the top-cell estimate
area: | $(STAMP)
	$(PYTHON) -m angtrim.area --out doc/area_table.rst

# Contribution of every set to the spread of vref and of the bias sinks
# from its gate offsets, held against the last make mc and make biasmc runs
budget: | $(STAMP)
	$(PYTHON) -m angtrim.mismatch --mc build/signoff/mc/spec/vref \
		--bias-mc build/signoff/bias_mc/spec/bias --out doc/mismatch_budget.rst

# Each step prints its wall time, which CI reports.
check:
	@for step in test all match signoff pending; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	    echo "=== $$step: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
