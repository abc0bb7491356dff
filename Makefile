# hifanout-drivers: `make` builds the library, `make test` tests it and runs signoff

SHELL := /bin/bash

# one job a core: characterisation runs one single-threaded ngspice process per cell and run
MAKEFLAGS += -j$(shell nproc)
export PDK := ihp-sg13g2
export CARGO_TARGET_DIR := build/target

VENV := build/venv
PY := $(VENV)/bin/python
HFO := build/target/release/hfo
TEMPLATE := build/tech/sg13g2_template.toml
SEED := 1
CONFLICTS := 100000
SOLVER_SETTINGS := build/solver.settings
CORNERS := typ_1p20V_25C slow_1p08V_25C
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# drawn cells, as hfo reads them from the plan
ifneq ($(MAKECMDGOALS),clean)
include build/cells.mk
endif

# single-stage cells whose solver width the enumeration holds
ENUMERATED := hfo_inv_3 hfo_invhs_4

all: cells char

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

# extraction, by signoff for every drawn cell at once
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .spice,$(CELLS)))
$(EXTRACTED) &: $(addprefix build/gds/,$(addsuffix .gds,$(CELLS))) signoff/hfo.toml
	signoff extract signoff/hfo.toml

# characterisation: one single-threaded ngspice process per cell and run, side by side under make -j
define NGSPICE
	cp $(SPICEINIT) $(@D)/.spiceinit
	cd $(@D) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b char.sp > run.log.partial 2>&1
	mv $(@D)/run.log.partial $@
endef

# The decks include the netlist by name, so a run also hangs on a copy of the netlist that changes
# only with its text. A new drawing reruns its own cell, and re-extracting the others reruns none.
build/char/netlists/%.spice: build/extracted/%.spice
	@mkdir -p $(@D)
	cmp -s $< $@ || cp $< $@

build/char/limit/%/char.sp: build/extracted/%.spice $(HFO)
	$(HFO) char limit-deck $*

build/char/limit/%/run.log: build/char/limit/%/char.sp build/char/netlists/%.spice
	$(NGSPICE)

# the kit's max_capacitance per unit of drive comes from the template
build/char/limit/%/limit.json: build/char/limit/%/run.log $(TEMPLATE) $(HFO)
	$(HFO) char limit $*

define CORNER_RULES
build/char/$(1)/%/char.sp: build/char/limit/%/limit.json build/extracted/%.spice $(HFO)
	$(HFO) char deck $$* $(1)

build/char/$(1)/%/run.log: build/char/$(1)/%/char.sp build/char/netlists/%.spice
	$$(NGSPICE)

build/char/$(1)/%/tables.json: build/char/$(1)/%/run.log build/char/limit/%/limit.json $(HFO)
	$(HFO) char reduce $$* $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call CORNER_RULES,$(corner))))

char_tables = $(foreach cell,$(CELLS),build/char/$(1)/$(cell)/tables.json)
TABLES := $(foreach corner,$(CORNERS),$(call char_tables,$(corner)))
char: $(TABLES)

# Liberty and Verilog views: hfo liberty gathers the tables of every drawn cell at a corner
# with the drawing reports
REPORTS := $(addprefix build/reports/,$(addsuffix .toml,$(CELLS)))
LIBERTY := $(foreach corner,$(CORNERS),build/lib/hfo_stdcell_$(corner).lib)
VERILOG := $(addprefix build/verilog/,$(addsuffix .v,$(CELLS)))

.SECONDEXPANSION:
$(LIBERTY): build/lib/hfo_stdcell_%.lib: $$(call char_tables,$$*) $(REPORTS) cells/plan.toml $(TEMPLATE) $(HFO)
	$(HFO) liberty $*

all: $(LIBERTY) $(VERILOG)
all: wldec access

# the models take their delays from the typical corner, all in one run
$(VERILOG) &: build/lib/hfo_stdcell_typ_1p20V_25C.lib cells/plan.toml $(HFO)
	$(HFO) verilog

# width, antenna, pin-access, characterisation, energy-check and output-area summaries of the
# drawn cells, committed under doc/reports; a failing command leaves no summary
define SUMMARY
	{ echo "# written by make views ($(2))"; $(3); } > build/summaries/.$(1).txt
	mv build/summaries/.$(1).txt build/summaries/$(1).txt
endef

summaries: cells $(TABLES) build/energy_check/run.log build/lib/hfo_stdcell_typ_1p20V_25C.lib
	@mkdir -p build/summaries
	$(call SUMMARY,energy,hfo energy-check,$(HFO) energy-check --bench build/energy_check/run.log --lib build/lib/hfo_stdcell_typ_1p20V_25C.lib)
	$(call SUMMARY,char,hfo char summary,$(HFO) char summary)
	$(call SUMMARY,cells,hfo report,$(HFO) report)
	$(call SUMMARY,pins,hfo pins,for cell in $(CELLS); do $(HFO) pins $$cell || exit 1; done)
	$(call SUMMARY,outputs,hfo outputs,$(HFO) outputs)

# An unchanged view keeps its date, because the block's flow depends on the LEF and Liberty.
COPY_CHANGED = for file in $(1); do cmp -s $$file $(2)/$$(basename $$file) || cp $$file $(2)/ || exit 1; done

# copy the built views and reports over the committed ones after a change that moves them
views: cells summaries wldec-check $(LIBERTY) $(VERILOG)
	mkdir -p tech lef doc/reports lib verilog
	$(call COPY_CHANGED,$(TEMPLATE),tech)
	$(call COPY_CHANGED,$(addprefix build/lef/,$(addsuffix .lef,$(CELLS))),lef)
	$(call COPY_CHANGED,build/summaries/*.txt,doc/reports)
	$(call COPY_CHANGED,$(LIBERTY),lib)
	$(call COPY_CHANGED,$(VERILOG),verilog)

# the kit neighbours of the inbetween bench, which tests/test_inbetween.py runs against our Liberty
INBETWEEN_NETLISTS := $(addprefix build/extracted/,$(addsuffix .spice,sg13g2_inv_2 sg13g2_inv_4 sg13g2_buf_4 sg13g2_buf_8))

test: cells summaries $(LIBERTY) $(VERILOG) $(INBETWEEN_NETLISTS)
	cargo test --release --locked
	$(HFO) verilog --check
	$(PY) -m pytest -q tests
	for cell in $(ENUMERATED); do $(HFO) enumerate $$cell || exit 1; done
	cat build/summaries/energy.txt build/summaries/pins.txt
	$(MAKE) wldec-check
	signoff run signoff/hfo.toml
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@$(HFO) report

# the drawn checks on answers of seeds 2 to 6; not part of test, for its time
probe-seeds: cells
	failed=0; for seed in 2 3 4 5 6; do bash tests/seed_probe.sh $$seed || failed=1; done; exit $$failed

# signoff's extraction of a kit cell, which the energy bench drives and loads
# after the drawn cells' extraction, so two signoff extract runs never share the folder
build/extracted/sg13g2_%.spice: | $(EXTRACTED)
	signoff extract signoff/hfo.toml sg13g2_$*

ENERGY_NETLISTS := $(addprefix build/extracted/,$(addsuffix .spice,$(CELLS) sg13g2_inv_1 sg13g2_inv_4))

build/energy_check/run.log: benches/energy_check.sp benches/spice_run.py $(ENERGY_NETLISTS)
	rm -rf $(@D)
	python3 -c 'import os, pathlib, sys; sys.path.insert(0, "benches"); import spice_run; \
	cells = "\n".join(".include " + os.path.relpath(name, "$(@D)") for name in sys.argv[2:]); \
	deck = spice_run.compose(pathlib.Path(sys.argv[1]).read_text(), spice_run.CORNERS["typ_1p20V_25C"], cells); \
	spice_run.run(deck, "$(@D)")' $< $(ENERGY_NETLISTS)

# internal energy per edge from the bench against the typical Liberty
energy-check: build/energy_check/run.log build/lib/hfo_stdcell_typ_1p20V_25C.lib $(HFO)
	$(HFO) energy-check --bench $< --lib build/lib/hfo_stdcell_typ_1p20V_25C.lib

# demonstrator block wldec: ORFS places and routes the netlist of the drawn cells (hfo) and the
# same netlist with their lower and higher kit neighbours (kit_low, kit_high)
VARIANTS := hfo kit_low kit_high
WLDEC := build/wldec
WLDEC_GDS := $(foreach variant,$(VARIANTS),$(WLDEC)/$(variant)/6_final.gds)
WLDEC_RESULTS = $(WLDEC)/$*/results/ihp-sg13g2/wldec/base

# word-line facts of the kit's SRAM bit cell, and the die and core areas that follow from them
$(WLDEC)/wordline.toml: block/wldec/bitcell.py block/wldec/wordline.py
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE must name a Python with KLayout))$(PYTHON_EXE) block/wldec/bitcell.py --kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_sram --facts $@

$(WLDEC)/floorplan.mk: $(WLDEC)/wordline.toml tech/sg13g2_template.toml block/wldec/floorplan.py block/wldec/wordline.py
	python3 block/wldec/floorplan.py --wordline $< --template tech/sg13g2_template.toml --out $@

$(WLDEC)/%/wldec.v: cells/plan.toml block/wldec/netlist.py
	python3 block/wldec/netlist.py --plan cells/plan.toml --variant $* --out $@

# ORFS keeps its own dates, so the flow starts again from a clean folder
$(WLDEC)/%/6_final.gds: $(WLDEC)/%/wldec.v flow/hfo.mk $(addprefix block/wldec/,config.mk constraint.sdc pre_floorplan.tcl post_floorplan.tcl pdn.tcl) $(addprefix build/gds/,$(addsuffix .gds,$(CELLS))) \
		$(addprefix lef/,$(addsuffix .lef,$(CELLS))) lib/hfo_stdcell_typ_1p20V_25C.lib $(WLDEC)/floorplan.mk
	rm -rf $(WLDEC)/$*/results $(WLDEC)/$*/logs $(WLDEC)/$*/reports $(WLDEC)/$*/objects
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/wldec/config.mk WORK_HOME=$(CURDIR)/$(WLDEC)/$* \
		HFO_ROOT=$(CURDIR) HFO_CELLS="$(CELLS)" HFO_VARIANT=$* -j1 MAKEFLAGS= finish
	cp $(WLDEC_RESULTS)/6_final.odb $(WLDEC_RESULTS)/6_final.def $(WLDEC_RESULTS)/6_final.v $(WLDEC)/$*/
	cp $(WLDEC_RESULTS)/6_final.gds $@

# flat R and C extraction of each routed variant, for the access simulation; Magic runs in the
# output folder because extresist writes its node file in the current one
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

$(WLDEC)/%/extracted/wldec.spice: $(WLDEC)/%/6_final.gds block/wldec/extract.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && HFO_GDS=$(CURDIR)/$< HFO_OUT=. magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/block/wldec/extract.tcl \
		< /dev/null > ../extract.log 2>&1 || { tail -20 ../extract.log; exit 1; }
	test -s $@ && test -s $(@D)/instances.txt

# one access per address of each variant at each corner, one ngspice process each
ACCESS := build/access
ADDRESSES := 0 1 2 3 4 5 6 7
ACCESS_RUNS := $(foreach variant,$(VARIANTS),$(foreach corner,$(CORNERS),$(foreach address,$(ADDRESSES),$(ACCESS)/$(variant)/$(corner)/$(address)/access.txt)))

define ACCESS_RUN
$(ACCESS)/$(1)/$(2)/$(3)/access.txt: $(WLDEC)/$(1)/extracted/wldec.spice benches/access.sp benches/access.py benches/spice_run.py
	rm -rf $$(@D)
	python3 benches/access.py --netlist $$< --variant $(1) --corner $(2) --address $(3) --out $$(@D)
endef
$(foreach variant,$(VARIANTS),$(foreach corner,$(CORNERS),$(foreach address,$(ADDRESSES),$(eval $(call ACCESS_RUN,$(variant),$(corner),$(address))))))

access: $(ACCESS_RUNS)

# the second measurements in tests/test_access_parasitics.py read the runs
test: $(ACCESS_RUNS)

wldec: $(WLDEC_GDS)

.PHONY: wldec wldec-check access

# PYTHON_EXE names a Python with KLayout's module (.ci/run sets it), which reads the SRAM GDS
wldec-check: $(WLDEC_GDS) $(ACCESS_RUNS) $(WLDEC)/wordline.toml
	@mkdir -p build/summaries
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE must name a Python with KLayout))$(PYTHON_EXE) block/wldec/bitcell.py --kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_sram > build/summaries/.wldec_bitcell.txt
	mv build/summaries/.wldec_bitcell.txt build/summaries/wldec_bitcell.txt
	cat build/summaries/wldec_bitcell.txt
	failed=0; for variant in $(VARIANTS); do \
		{ echo "# written by make wldec-check (block/wldec/check_wordlines.py), variant $$variant"; \
			python3 block/wldec/check_wordlines.py --def $(WLDEC)/$$variant/6_final.def --wordline $(WLDEC)/wordline.toml \
				--template tech/sg13g2_template.toml || failed=1; } > build/summaries/.wldec_wordlines_$$variant.txt; \
		mv build/summaries/.wldec_wordlines_$$variant.txt build/summaries/wldec_wordlines_$$variant.txt; \
		cat build/summaries/wldec_wordlines_$$variant.txt; \
		{ echo "# written by make wldec-check (block/wldec/check_instances.py), variant $$variant"; \
			python3 block/wldec/check_instances.py --netlist $(WLDEC)/$$variant/wldec.v --final $(WLDEC)/$$variant/6_final.v || failed=1; } \
			> build/summaries/.wldec_instances_$$variant.txt; \
		mv build/summaries/.wldec_instances_$$variant.txt build/summaries/wldec_instances_$$variant.txt; \
		cat build/summaries/wldec_instances_$$variant.txt; \
		openroad -python -no_init block/wldec/pin_access.py --odb $(WLDEC)/$$variant/6_final.odb \
			--log $(WLDEC)/$$variant/logs/ihp-sg13g2/wldec/base/5_2_route.log --out build/summaries/wldec_pin_access_$$variant.txt || failed=1; \
		cat build/summaries/wldec_pin_access_$$variant.txt; \
	done; \
	python3 benches/access_report.py --runs $(ACCESS) --variants $(VARIANTS) --corners $(CORNERS) > build/summaries/.wldec_access_study.txt || failed=1; \
	mv build/summaries/.wldec_access_study.txt build/summaries/wldec_access_study.txt; \
	cat build/summaries/wldec_access_study.txt; \
	exit $$failed

# ORFS's own gcd with the kit alone and with our cells, each with CTS's own buffer list and with
# sg13g2_buf_4, at the design's clock period (2.8 ns) and at 70 % of it
GCD := build/gcd
GCD_LIBRARIES := kit hfo
GCD_LISTS := cts buf4
GCD_PERIODS := 2p80 1p96
GCD_RUNS := $(foreach period,$(GCD_PERIODS),$(foreach library,$(GCD_LIBRARIES),$(foreach list,$(GCD_LISTS),$(library)_$(list)_$(period))))
GCD_SDC := $(FLOW_HOME)/designs/ihp-sg13g2/gcd/constraint.sdc
GCD_VIEWS := $(addprefix build/gds/,$(addsuffix .gds,$(CELLS))) $(addprefix lef/,$(addsuffix .lef,$(CELLS))) \
	lib/hfo_stdcell_typ_1p20V_25C.lib flow/hfo.mk

$(GCD)/constraint_1p96.sdc: $(GCD_SDC)
	@mkdir -p $(@D)
	sed 's/^set clk_period 2\.8$$/set clk_period 1.96/' $< > $@
	test "$$(diff $< $@ | grep -c '^>')" = 1

# One core per run, so that make -j runs them side by side. ORFS keeps its own dates, so each
# run starts again from a clean folder and records the commit it ran at.
define GCD_RUN
$(GCD)/$(1)_$(2)_$(3)/6_final.odb: flow/gcd/config.mk $(if $(filter hfo,$(1)),$(GCD_VIEWS)) $(if $(filter 1p96,$(3)),$(GCD)/constraint_1p96.sdc)
	rm -rf $$(@D) && mkdir -p $$(@D)
	git describe --always --dirty --abbrev=12 > $$(@D)/commit.txt
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/gcd/config.mk WORK_HOME=$(CURDIR)/$$(@D) GCD_LIBRARY=$(1) \
		CTS_BUF_LIST=$(if $(filter buf4,$(2)),sg13g2_buf_4) GCD_SDC=$(if $(filter 1p96,$(3)),$(CURDIR)/$(GCD)/constraint_1p96.sdc) \
		NUM_CORES=1 -j1 MAKEFLAGS= finish > $$(@D)/flow.txt 2>&1 || { tail -30 $$(@D)/flow.txt; exit 1; }
	cp $$(@D)/results/ihp-sg13g2/gcd/base/6_final.odb $$@
endef
$(foreach library,$(GCD_LIBRARIES),$(foreach list,$(GCD_LISTS),$(foreach period,$(GCD_PERIODS),$(eval $(call GCD_RUN,$(library),$(list),$(period))))))

gcd: $(addprefix $(GCD)/,$(addsuffix /6_final.odb,$(GCD_RUNS)))

# The report lives apart from the summaries in doc/reports, which signoff holds equal to a fresh
# build in every run: CI does not run gcd, for its time (doc/reports/gcd/gcd.txt names its commit).
gcd-report: gcd flow/gcd/report.py
	{ echo "# written by make gcd-report (flow/gcd/report.py)"; $(PY) flow/gcd/report.py --runs $(GCD) --ours $(CELLS) \
		--kit-lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef $(GCD_RUNS); } > $(GCD)/.gcd.txt
	mv $(GCD)/.gcd.txt $(GCD)/gcd.txt
	mkdir -p doc/reports/gcd && cp $(GCD)/gcd.txt doc/reports/gcd/gcd.txt
	cat doc/reports/gcd/gcd.txt

.PHONY: gcd gcd-report

clean:
	rm -rf build

FORCE:

.PHONY: all cells char summaries views test probe-seeds energy-check clean FORCE
.SECONDARY:
