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
SOLVER_SETTINGS := build/solver.settings

# drawn cells, as hfo reads them from the plan
ifneq ($(MAKECMDGOALS),clean)
include build/cells.mk
endif

# single-stage cells whose solver width the enumeration holds
ENUMERATED := hfo_inv_3 hfo_invhs_4

all: cells

.DELETE_ON_ERROR:

$(VENV)/ready: solver/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r solver/requirements.txt
	touch $@

$(HFO): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	cargo build --release --locked
	touch $@

build/cells.mk: cells/plan.toml $(HFO)
	@mkdir -p $(@D)
	cells=$$($(HFO) cells) && echo "CELLS :=" $$cells > $@

# Rewritten only when SEED or CONFLICTS change, so that every answer is solved again then.
$(SOLVER_SETTINGS): FORCE
	@mkdir -p $(@D)
	@echo "--seed $(SEED) --conflicts $(CONFLICTS)" | cmp -s - $@ || echo "--seed $(SEED) --conflicts $(CONFLICTS)" > $@

$(TEMPLATE): $(HFO) cells/plan.toml
	$(HFO) template --out $@ --report build/template/report.txt

build/models/%.txt: cells/%.cdl $(TEMPLATE) $(HFO)
	$(HFO) model $*

build/solutions/%.json: build/models/%.txt solver/cpsat.py $(SOLVER_SETTINGS) | $(VENV)/ready
	@mkdir -p $(@D)
	$(PY) solver/cpsat.py $< $@ --seed $(SEED) --conflicts $(CONFLICTS)

build/gds/%.gds build/lef/%.lef build/reports/%.toml: build/solutions/%.json $(HFO)
	$(HFO) draw $*

cells: $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# width, antenna and pin-access reports of the drawn cells, committed under doc/reports
summaries: cells
	@mkdir -p build/summaries
	{ echo "# written by make views (hfo report)"; $(HFO) report; } > build/summaries/.cells.txt
	mv build/summaries/.cells.txt build/summaries/cells.txt
	{ echo "# written by make views (hfo pins)"; for cell in $(CELLS); do $(HFO) pins $$cell || exit 1; done; } > build/summaries/.pins.txt
	mv build/summaries/.pins.txt build/summaries/pins.txt

# copy the built views and reports over the committed ones after a change that moves them
views: cells summaries
	cp $(TEMPLATE) tech/
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) lef/
	mkdir -p doc/reports
	cp build/summaries/cells.txt build/summaries/pins.txt doc/reports/

test: cells summaries
	cargo test --release --locked
	$(PY) -m pytest -q tests
	$(MAKE) energy-check
	for cell in $(ENUMERATED); do $(HFO) enumerate $$cell || exit 1; done
	cat build/summaries/pins.txt
	signoff run signoff/hfo.toml
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@$(HFO) report

# the drawn checks on answers of seeds 2 to 6; not part of test, for its time
probe-seeds: cells
	failed=0; for seed in 2 3 4 5 6; do bash tests/seed_probe.sh $$seed || failed=1; done; exit $$failed

# signoff's extraction of a drawn cell or of a kit cell, which the energy bench drives and loads
build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/hfo.toml $*

build/extracted/sg13g2_%.spice:
	signoff extract signoff/hfo.toml sg13g2_$*

ENERGY_NETLISTS := $(addprefix build/extracted/,$(addsuffix .spice,$(CELLS) sg13g2_inv_1 sg13g2_inv_4))

build/energy_check/run.log: benches/energy_check.sp benches/spice_run.py $(ENERGY_NETLISTS)
	rm -rf $(@D)
	python3 -c 'import pathlib, sys; sys.path.insert(0, "benches"); import spice_run; \
	cells = "\n".join(".include " + str(pathlib.Path(name).resolve()) for name in sys.argv[2:]); \
	deck = spice_run.compose(pathlib.Path(sys.argv[1]).read_text(), spice_run.CORNERS["typ_1p20V_25C"], cells); \
	spice_run.run(deck, "$(@D)")' $< $(ENERGY_NETLISTS)

# internal energy per edge from the bench against the typical Liberty
energy-check: build/energy_check/run.log build/lib/hfo_stdcell_typ_1p20V_25C.lib $(HFO)
	$(HFO) energy-check --bench $< --lib build/lib/hfo_stdcell_typ_1p20V_25C.lib

clean:
	rm -rf build

FORCE:

.PHONY: all cells summaries views test probe-seeds energy-check clean FORCE
.SECONDARY:
