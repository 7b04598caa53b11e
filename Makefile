PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

DESIGNS := fold_stage

CORE := chafold/__init__.py chafold/__main__.py chafold/cli.py chafold/design.py chafold/kit.py chafold/stage.py
NETLISTER := chafold/netlist.py
LAYOUT := $(wildcard chafold/layout/*.py)

BENCH := chafold/stage_bench.py

BITS := 4 5 6 7
SIZER := chafold/folding.py chafold/budget.py chafold/settling.py chafold/sizing.py chafold/sizer.py \
	chafold/sizing_report.py chafold/gmid.py $(wildcard chafold/tables/*.txt)

.PHONY: all test benches sizing

all: sizing $(DESIGNS:%=build/spice/%.spice) $(DESIGNS:%=build/gds/%.gds)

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

build/gds/%.gds: designs/%.json $(CORE) $(LAYOUT) | $(VENV)/installed
	$(PYTHON) -m chafold layout $< -o $@

# the deck is committed, so it is rebuilt on request only and a test holds it current
benches: benches/stage_fold.sp benches/chain_probe.sp

benches/stage_fold.sp: designs/fold_stage.json $(CORE) $(BENCH) | $(VENV)/installed
	$(PYTHON) -m chafold bench $< -o $@

benches/chain_probe.sp: designs/fold_stage.json $(CORE) $(BENCH) chafold/chain_bench.py | $(VENV)/installed
	$(PYTHON) -m chafold chain-bench $< -o $@

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/stage.toml
	signoff run signoff/fold6.toml
