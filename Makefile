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
FRONTEND := fold6_gm fold6_ref fold6_bias

CORE := chafold/__init__.py chafold/__main__.py chafold/cli.py chafold/design.py chafold/kit.py chafold/stage.py
NETLISTER := chafold/netlist.py
LAYOUT := $(wildcard chafold/layout/*.py)

BENCH := chafold/stage_bench.py

FRONTEND_SIZER := chafold/frontend.py chafold/frontend_sizing.py chafold/gmid.py chafold/sizing.py

BITS := 4 5 6 7
SIZER := chafold/folding.py chafold/budget.py chafold/settling.py chafold/sizing.py chafold/sizer.py \
	chafold/sizing_report.py chafold/gmid.py $(wildcard chafold/tables/*.txt)

.PHONY: all test benches sizing

all: sizing $(SIZED:%=build/spice/%.spice) $(SIZED:%=build/gds/%.gds) \
	$(FRONTEND:%=build/spice/%.spice) $(FRONTEND:%=build/gds/%.gds)

# the sizer writes the committed design files and report parts; its stamp lives
# in build/ so that a fresh clone sizes again
sizing: $(BITS:%=build/sizing/fold%.done)

build/sizing/fold%.done: $(CORE) $(SIZER) signoff/fold%.limits.toml signoff/fold6.limits.toml signoff/pending \
		designs/fold_stage.json | $(VENV)/installed
	$(PYTHON) -m chafold size --bits $*
	mkdir -p $(@D)
	touch $@

# the front end is sized from the stage design files that the sizer writes
designs/sized/fold6_gm.json designs/sized/fold6_ref.json &: build/sizing/fold6.done $(SIZED:%=designs/sized/%.json) \
		$(CORE) $(FRONTEND_SIZER) | $(VENV)/installed
	$(PYTHON) -m chafold frontend --bits 6

designs/sized/fold6_bias.json: build/sizing/fold6.done $(SIZED:%=designs/sized/%.json) $(CORE) chafold/bias.py \
		chafold/bias_sizing.py chafold/gmid.py | $(VENV)/installed
	$(PYTHON) -m chafold.bias_sizing size designs/sized/fold6_stage_a.json -o $@

# the environment is made once and refreshed when the package's requirements change
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/spice/%.spice: designs/%.json $(CORE) $(NETLISTER) | $(VENV)/installed
	$(PYTHON) -m chafold netlist $< -o $@

build/spice/fold%.spice: designs/sized/fold%.json $(CORE) chafold/frontend.py chafold/bias.py $(NETLISTER) | $(VENV)/installed
	$(PYTHON) -m chafold netlist $< -o $@

build/gds/%.gds: designs/%.json $(CORE) $(LAYOUT) | $(VENV)/installed
	$(PYTHON) -m chafold layout $< -o $@

# the front-end cells take their own height
$(FRONTEND:%=build/gds/%.gds): build/gds/%.gds: designs/sized/%.json $(CORE) chafold/frontend.py chafold/bias.py $(LAYOUT) \
		| $(VENV)/installed
	$(PYTHON) -m chafold layout $< -o $@

# a sized class shares its frame height with the other classes of its chain,
# so its rule lists them all; the stem of fold6_stage_a is 6_stage_a
.SECONDEXPANSION:
build/gds/fold%.gds: designs/sized/fold%.json $$(wildcard designs/sized/fold$$(firstword $$(subst _, ,$$*))_stage_*.json) \
		$(CORE) $(LAYOUT) | $(VENV)/installed
	$(PYTHON) -m chafold layout $< -o $@ --wells $(@:.gds=.wells.json) --frame $(filter-out $<,$(filter designs/sized/%.json,$^))

# the deck is committed, so it is rebuilt on request only and a test holds it current
FRONT_BENCHES := gm_lin gm_loop gm_step ref_copies startup
FRONT_DESIGNS := $(FRONTEND:%=designs/sized/%.json) designs/sized/fold6_stage_a.json

benches: benches/stage_fold.sp benches/chain_probe.sp benches/fold_model.sp $(FRONT_BENCHES:%=benches/%.sp)

benches/stage_fold.sp: designs/sized/fold6_stage_a.json $(CORE) $(BENCH) | $(VENV)/installed
	$(PYTHON) -m chafold bench $< -o $@

benches/fold_model.sp: designs/sized/fold6_stage_a.json $(CORE) $(BENCH) chafold/fold_model.py chafold/stage_post.py | $(VENV)/installed
	$(PYTHON) -m chafold fold-bench $< -o $@

benches/chain_probe.sp: designs/sized/fold6_stage_a.json $(CORE) $(BENCH) chafold/chain_bench.py | $(VENV)/installed
	$(PYTHON) -m chafold chain-bench $< -o $@

# the saturation check leaves out OA1's pairs and tails, which turn off by design
# at the ends of the input range
UNSATURATED := MNA1T MNA1P MNA1M MPA1T1 MPA1T2 MPA1P MPA1M

benches/gm_lin.sp: $(FRONT_DESIGNS) $(CORE) chafold/frontend.py chafold/bias.py chafold/frontend_bench.py \
		| $(VENV)/installed
	$(PYTHON) -m chafold.frontend_bench gm_lin designs/sized/fold6_gm.json --bias designs/sized/fold6_bias.json \
		$(UNSATURATED:%=--unsaturated %) --deck $@

$(filter-out benches/gm_lin.sp,$(FRONT_BENCHES:%=benches/%.sp)): benches/%.sp: $(FRONT_DESIGNS) $(CORE) \
		chafold/frontend.py chafold/bias.py chafold/frontend_bench.py | $(VENV)/installed
	$(PYTHON) -m chafold.frontend_bench $* designs/sized/fold6_gm.json --bias designs/sized/fold6_bias.json --deck $@

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/stage.toml
	signoff run signoff/fold6.toml
	signoff run signoff/frontend.toml
