# hifanout-drivers: `make` builds the library, `make test` tests it and runs signoff

SHELL := /bin/bash
export PDK := ihp-sg13g2
export CARGO_TARGET_DIR := build/target

VENV := build/venv
PY := $(VENV)/bin/python
HFO := build/target/release/hfo
TEMPLATE := build/tech/sg13g2_template.toml
SEED := 1
CONFLICTS := 100000

# drawn cells, as marked in the plan
CELLS := $(shell awk '/^name =/ { gsub(/"/, "", $$3); name = $$3 } /^drawn = true/ { print name }' cells/plan.toml)

# single-stage cells whose solver width the enumeration holds
ENUMERATED := hfo_inv_3 hfo_invhs_4

all: cells

$(VENV)/ready: solver/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r solver/requirements.txt
	touch $@

$(HFO): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked
	touch $@

$(TEMPLATE): $(HFO) cells/plan.toml
	$(HFO) template --out $@ --report build/template/report.txt

build/models/%.txt: cells/%.cdl $(TEMPLATE) $(HFO)
	$(HFO) model $*

build/solutions/%.json: build/models/%.txt solver/cpsat.py | $(VENV)/ready
	@mkdir -p $(@D)
	$(PY) solver/cpsat.py $< $@ --seed $(SEED) --conflicts $(CONFLICTS)

build/gds/%.gds build/lef/%.lef build/reports/%.toml: build/solutions/%.json
	$(HFO) draw $*

cells: $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# copy the built views over the committed ones after a change that moves them
views: cells
	cp $(TEMPLATE) tech/
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) lef/

test: cells
	cargo test --release --locked
	$(PY) -m pytest -q tests
	for cell in $(ENUMERATED); do $(HFO) enumerate $$cell || exit 1; done
	for cell in $(CELLS); do $(HFO) pins $$cell || exit 1; done
	signoff run signoff/hfo.toml
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@$(HFO) report

# the drawn checks on answers of seeds 2 to 6; not part of test, for its time
probe-seeds: cells
	for seed in 2 3 4 5 6; do bash tests/seed_probe.sh $$seed || exit 1; done

clean:
	rm -rf build

.PHONY: all cells views test probe-seeds clean
.SECONDARY:
