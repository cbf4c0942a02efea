# ---------------------------------------------------------------------------
# Makefile  views, checks and sign-off of angtrim
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
KITS    := sky130A

MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)

SOURCES := $(wildcard angtrim/*.py angtrim/backends/*.py) kits/sky130A.yaml

# ---------------------------------------------------------------------------
# Cells per kit
# ---------------------------------------------------------------------------

SKY130_CELLS := $(basename $(notdir $(wildcard blocks/sky130A/*.yaml)))
SKY130_BUILD := build/sky130A
SKY130_GDS   := $(SKY130_CELLS:%=$(SKY130_BUILD)/%.gds)
SKY130_VIEWS := $(SKY130_CELLS:%=views/sky130A/%.spice)

.PHONY: all sky130A views match test check signoff pending clean

all: $(KITS)

sky130A: $(SKY130_GDS) $(foreach ext,tcl spice match.json,$(SKY130_CELLS:%=$(SKY130_BUILD)/%.$(ext)))

$(SKY130_BUILD)/%.tcl $(SKY130_BUILD)/%.spice $(SKY130_BUILD)/%.match.json &: \
		blocks/sky130A/%.yaml templates/%.spice.j2 $(SOURCES)
	$(PYTHON) -m angtrim.build $< --out $(SKY130_BUILD)

# Magic exits 0 even when it cannot write, so the GDS itself is tested.
$(SKY130_BUILD)/%.gds: $(SKY130_BUILD)/%.tcl
	rm -f $@
	$(MAGIC) $< > $(SKY130_BUILD)/$*.magic.log 2>&1
	test -s $@ || { tail -20 $(SKY130_BUILD)/$*.magic.log; exit 1; }

# ---------------------------------------------------------------------------
# Committed views
# ---------------------------------------------------------------------------

views: $(SKY130_VIEWS)

views/sky130A/%.spice: $(SKY130_BUILD)/%.spice
	mkdir -p $(dir $@)
	cp $< $@

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

match: $(SKY130_GDS) $(SKY130_CELLS:%=$(SKY130_BUILD)/%.match.json)
	$(PYTHON) -m angtrim.checks.matching --kit kits/sky130A.yaml --all $(SKY130_BUILD)

test:
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/vthref_sky130.toml

pending:
	@cat signoff/pending

check: test all match signoff pending

clean:
	rm -rf build
