PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the first cut stays buildable for its comparisons; the 6-bit chain's stage
# classes come from the sizer
DESIGNS := fold_stage
SIZED := fold6_stage_a fold6_stage_b fold6_stage_c

CORE := chafold/__init__.py chafold/__main__.py chafold/cli.py chafold/design.py chafold/kit.py chafold/stage.py
NETLISTER := chafold/netlist.py
LAYOUT := $(wildcard chafold/layout/*.py)

BENCH := chafold/stage_bench.py

BITS := 4 5 6 7
SIZER := chafold/folding.py chafold/budget.py chafold/settling.py chafold/sizing.py chafold/sizer.py \
	chafold/sizing_report.py chafold/gmid.py $(wildcard chafold/tables/*.txt)

.PHONY: all test benches sizing

all: sizing $(SIZED:%=build/spice/%.spice) $(SIZED:%=build/gds/%.gds)

# the sizer writes the committed design files and report parts; its stamp lives
# in build/ so that a fresh clone sizes again
sizing: $(BITS:%=build/sizing/fold%.done)

build/sizing/fold%.done: $(CORE) $(SIZER) signoff/fold%.limits.toml signoff/fold6.limits.toml signoff/pending \
		designs/fold_stage.json | $(VENV)/installed
	$(PYTHON) -m chafold size --bits $*
	mkdir -p $(@D)
	touch $@

# the environment is made once and refreshed when the package's requirements change
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/spice/%.spice: designs/%.json $(CORE) $(NETLISTER) | $(VENV)/installed
	$(PYTHON) -m chafold netlist $< -o $@

build/spice/fold%.spice: designs/sized/fold%.json $(CORE) $(NETLISTER) | $(VENV)/installed
	$(PYTHON) -m chafold netlist $< -o $@

build/gds/%.gds: designs/%.json $(CORE) $(LAYOUT) | $(VENV)/installed
	$(PYTHON) -m chafold layout $< -o $@

# a sized class shares its frame height with the other classes of its chain,
# so its rule lists them all; the stem of fold6_stage_a is 6_stage_a
.SECONDEXPANSION:
build/gds/fold%.gds: designs/sized/fold%.json $$(wildcard designs/sized/fold$$(firstword $$(subst _, ,$$*))_stage_*.json) \
		$(CORE) $(LAYOUT) | $(VENV)/installed
	$(PYTHON) -m chafold layout $< -o $@ --wells $(@:.gds=.wells.json) --frame $(filter-out $<,$(filter designs/sized/%.json,$^))

# the deck is committed, so it is rebuilt on request only and a test holds it current
benches: benches/stage_fold.sp benches/chain_probe.sp benches/fold_model.sp

benches/stage_fold.sp: designs/sized/fold6_stage_a.json $(CORE) $(BENCH) | $(VENV)/installed
	$(PYTHON) -m chafold bench $< -o $@

benches/fold_model.sp: designs/sized/fold6_stage_a.json $(CORE) $(BENCH) chafold/fold_model.py chafold/stage_post.py | $(VENV)/installed
	$(PYTHON) -m chafold fold-bench $< -o $@

benches/chain_probe.sp: designs/sized/fold6_stage_a.json $(CORE) $(BENCH) chafold/chain_bench.py | $(VENV)/installed
	$(PYTHON) -m chafold chain-bench $< -o $@

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/stage.toml
	signoff run signoff/fold6.toml
