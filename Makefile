# hifanout-drivers: `make` builds the library, `make test` tests it and runs signoff

SHELL := /bin/bash
export PDK := ihp-sg13g2
export CARGO_TARGET_DIR := build/target

# A second make in the same clone stops at once, because two builds in one build folder remove
# and rename each other's files. A dry run or a question builds nothing, so it takes no lock.
ifneq ($(findstring n,$(firstword -$(MAKEFLAGS)))$(findstring q,$(firstword -$(MAKEFLAGS))),)
HFO_LOCKED := question
endif

ifndef HFO_LOCKED

GOALS := $(or $(MAKECMDGOALS),all)
$(GOALS): locked ; @:
locked:
	@mkdir -p build
	@flock --nonblock --conflict-exit-code 75 build/.lock $(MAKE) --no-print-directory HFO_LOCKED=1 $(MAKECMDGOALS) || \
		{ status=$$?; [ $$status != 75 ] || echo "make: another make is building in $(CURDIR)/build (build/.lock); wait for it to end" >&2; exit $$status; }
.PHONY: $(GOALS) locked

else

# one job a core: characterisation runs one single-threaded ngspice process per cell and run
MAKEFLAGS += -j$(shell nproc)

# one interpreter: a venv on PYTHON_EXE, which has KLayout's module, with OR-Tools and pytest
VENV := build/venv
PY := $(VENV)/bin/python
HFO := build/target/release/hfo
TEMPLATE := build/tech/sg13g2_template.toml
SEED := 1
CONFLICTS := 100000
SOLVER_SETTINGS := build/solver.settings
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# drawn cells as hfo reads them from the plan, and the corners of the locked limits
ifneq ($(MAKECMDGOALS),clean)
include build/cells.mk
endif
liberty_of = build/lib/hfo_stdcell_$(1).lib
TYPICAL := $(filter typ_%,$(CORNERS))
TYPICAL_LIBERTY := $(call liberty_of,$(TYPICAL))

# single-stage cells whose solver width the enumeration holds
ENUMERATED := hfo_inv_3 hfo_invhs_4

# the views a design takes through flow/hfo.mk
LIBRARY_VIEWS = $(addprefix build/gds/,$(addsuffix .gds,$(CELLS))) $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) $(TYPICAL_LIBERTY) build/gds/hfo_gds.sha256

all: cells char liberty verilog wldec access

.DELETE_ON_ERROR:

$(VENV)/ready: solver/requirements.txt
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE must name a Python 3 with KLayout's module))
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -r $<
	$(PY) -c "import klayout.db, ortools, pytest"
	touch $@

$(HFO): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	cargo build --release --locked
	touch $@

build/cells.mk: cells/plan.toml signoff/hfo.limits.toml $(HFO)
	@mkdir -p $(@D)
	cells=$$($(HFO) cells) && corners=$$($(HFO) corners) && printf 'CELLS := %s\nCORNERS := %s\n' "$$(echo $$cells)" "$$(echo $$corners)" > $@

# Rewritten only when SEED or CONFLICTS change, so that every answer is solved again then.
ifneq ($(file < $(SOLVER_SETTINGS)),--seed $(SEED) --conflicts $(CONFLICTS))
$(shell mkdir -p $(dir $(SOLVER_SETTINGS)) && echo "--seed $(SEED) --conflicts $(CONFLICTS)" > $(SOLVER_SETTINGS))
endif

# hfo and the block's generators leave an unchanged file with its date, so that nothing after it runs
# again. Each such step touches a stamp under build/stamps first, and the file it writes hangs on the stamp.
STAMPS := build/stamps
STAMP = @mkdir -p $(@D) && touch $@

$(STAMPS)/template: $(HFO) cells/plan.toml
	$(STAMP)
	$(HFO) template --out $(TEMPLATE) --report build/template/report.txt
$(TEMPLATE): $(STAMPS)/template ;

$(STAMPS)/model/%: cells/%.cdl $(TEMPLATE) $(HFO)
	$(STAMP)
	$(HFO) model $*
build/models/%.txt: $(STAMPS)/model/% ;

build/solutions/%.json: build/models/%.txt solver/cpsat.py $(SOLVER_SETTINGS) | $(VENV)/ready
	@mkdir -p $(@D)
	$(PY) solver/cpsat.py $< $@ --seed $(SEED) --conflicts $(CONFLICTS)

$(STAMPS)/draw/%: build/solutions/%.json $(HFO)
	$(STAMP)
	$(HFO) draw $*
# one rule each: a pattern rule of several targets is a group, which make under .SECONDARY takes
# as remade whenever the stamp is, though hfo left its files unchanged
build/gds/%.gds: $(STAMPS)/draw/% ;
build/lef/%.lef: $(STAMPS)/draw/% ;
build/reports/%.toml: $(STAMPS)/draw/% ;

cells: $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

# The fragment holds each GDS to its checksum here, so the list is written with the GDS.
build/gds/hfo_gds.sha256: $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))
	cd $(@D) && sha256sum $(notdir $^) > .$(@F).$$$$ && mv .$(@F).$$$$ $(@F)
cells: build/gds/hfo_gds.sha256

# extraction, by signoff for every drawn cell at once
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .spice,$(CELLS)))
$(EXTRACTED) &: $(addprefix build/gds/,$(addsuffix .gds,$(CELLS))) signoff/hfo.toml
	signoff extract signoff/hfo.toml

# signoff's extraction of a kit cell, which the energy and in-between benches drive and load,
# after the drawn cells' extraction, so two signoff extract runs never share the folder
build/extracted/sg13g2_%.spice: | $(EXTRACTED)
	signoff extract signoff/hfo.toml sg13g2_$*

# characterisation: one single-threaded ngspice process per cell and run, side by side under make -j;
# the log is written under a name of its own run and renamed when ngspice ends
define NGSPICE
	cp $(SPICEINIT) $(@D)/.spiceinit
	cd $(@D) && OMP_NUM_THREADS=1 ngspice -b char.sp > run.log.$$$$.partial 2>&1 && mv run.log.$$$$.partial run.log
endef

# The decks include the netlist by name, so a run also hangs on a copy of the netlist that changes
# only with its text. A new drawing reruns its own cell, and re-extracting the others reruns none.
$(STAMPS)/netlist/%: build/extracted/%.spice
	$(STAMP)
	@mkdir -p build/char/netlists
	cmp -s $< build/char/netlists/$*.spice || cp $< build/char/netlists/$*.spice
build/char/netlists/%.spice: $(STAMPS)/netlist/% ;

$(STAMPS)/limit-deck/%: build/extracted/%.spice signoff/hfo.limits.toml char/driver_waveform.toml $(HFO)
	$(STAMP)
	$(HFO) char limit-deck $*
build/char/limit/%/char.sp: $(STAMPS)/limit-deck/% ;

build/char/limit/%/run.log: build/char/limit/%/char.sp build/char/netlists/%.spice
	$(NGSPICE)

# the kit's max_capacitance per unit of drive comes from the template
$(STAMPS)/limit/%: build/char/limit/%/run.log $(TEMPLATE) signoff/hfo.limits.toml char/driver_waveform.toml $(HFO)
	$(STAMP)
	$(HFO) char limit $*
build/char/limit/%/limit.json: $(STAMPS)/limit/% ;

define CORNER_RULES
$(STAMPS)/deck/$(1)/%: build/char/limit/%/limit.json build/extracted/%.spice signoff/hfo.limits.toml char/driver_waveform.toml $(HFO)
	$$(STAMP)
	$(HFO) char deck $$* $(1)
build/char/$(1)/%/char.sp: $(STAMPS)/deck/$(1)/% ;

build/char/$(1)/%/run.log: build/char/$(1)/%/char.sp build/char/netlists/%.spice
	$$(NGSPICE)

$(STAMPS)/reduce/$(1)/%: build/char/$(1)/%/run.log build/char/limit/%/limit.json signoff/hfo.limits.toml char/driver_waveform.toml $(HFO)
	$$(STAMP)
	$(HFO) char reduce $$* $(1)
build/char/$(1)/%/tables.json: $(STAMPS)/reduce/$(1)/% ;
endef
$(foreach corner,$(CORNERS),$(eval $(call CORNER_RULES,$(corner))))

char_tables = $(foreach cell,$(CELLS),build/char/$(1)/$(cell)/tables.json)
TABLES := $(foreach corner,$(CORNERS),$(call char_tables,$(corner)))
char: $(TABLES)

# Liberty and Verilog views: hfo liberty gathers the tables of every drawn cell at a corner
# with the drawing reports; the models take their delays from the typical corner, all in one run
REPORTS := $(addprefix build/reports/,$(addsuffix .toml,$(CELLS)))
LIBERTY := $(foreach corner,$(CORNERS),$(call liberty_of,$(corner)))
VERILOG := $(addprefix build/verilog/,$(addsuffix .v,$(CELLS)))

.SECONDEXPANSION:
$(STAMPS)/liberty/%: $$(call char_tables,$$*) $(REPORTS) cells/plan.toml $(TEMPLATE) char/driver_waveform.toml $(HFO)
	$(STAMP)
	$(HFO) liberty $*
$(LIBERTY): build/lib/hfo_stdcell_%.lib: $(STAMPS)/liberty/% ;

$(STAMPS)/verilog: $(TYPICAL_LIBERTY) cells/plan.toml $(HFO)
	$(STAMP)
	$(HFO) verilog
$(VERILOG): $(STAMPS)/verilog ;

liberty: $(LIBERTY)
verilog: $(VERILOG)

# what a design's flow/hfo.mk takes
library: $(LIBRARY_VIEWS)

# A summary is written under a name of its own run and renamed, so a failing command leaves none.
define SUMMARY
	{ echo "# written by make views ($(2))"; $(3); } > build/summaries/.$(1).$$$$.txt && mv build/summaries/.$(1).$$$$.txt build/summaries/$(1).txt
endef

# width, antenna, pin-access, characterisation, energy-check and output-area summaries of the
# drawn cells, committed under doc/reports
summaries: cells $(TABLES) build/energy_check/run.log $(TYPICAL_LIBERTY)
	@mkdir -p build/summaries
	$(call SUMMARY,energy,hfo energy-check,$(HFO) energy-check --bench build/energy_check/run.log --liberty $(TYPICAL_LIBERTY))
	$(call SUMMARY,char,hfo char summary,$(HFO) char summary)
	$(call SUMMARY,cells,hfo report,$(HFO) report)
	$(call SUMMARY,pins,hfo pins,for cell in $(CELLS); do $(HFO) pins $$cell || exit 1; done)
	$(call SUMMARY,outputs,hfo outputs,$(HFO) outputs)

# An unchanged view keeps its date, because the block's flow depends on the LEF and Liberty.
COPY_CHANGED = for file in $(1); do cmp -s $$file $(2)/$$(basename $$file) || cp $$file $(2)/ || exit 1; done

# copy the built views and reports over the committed ones after a change that moves them, and
# quote the reports into the documents again
views: cells summaries kitcells wldec-check $(LIBERTY) $(VERILOG)
	mkdir -p tech lef doc/reports lib verilog
	$(call COPY_CHANGED,$(TEMPLATE),tech)
	$(call COPY_CHANGED,$(addprefix build/lef/,$(addsuffix .lef,$(CELLS))),lef)
	$(call COPY_CHANGED,build/summaries/*.txt,doc/reports)
	$(PY) doc/quote_reports.py doc/*.rst
	$(call COPY_CHANGED,$(LIBERTY),lib)
	$(call COPY_CHANGED,$(VERILOG),verilog)

# internal energy per edge from the bench against the typical Liberty
ENERGY_NETLISTS := $(addprefix build/extracted/,$(addsuffix .spice,$(CELLS) sg13g2_inv_1 sg13g2_inv_4))

build/energy_check/run.log: benches/energy_check.sp benches/spice_run.py $(ENERGY_NETLISTS) | $(VENV)/ready
	rm -rf $(@D)
	$(PY) -m benches.spice_run --deck $< --corner $(TYPICAL) --out $(@D) $(ENERGY_NETLISTS)

energy-check: build/energy_check/run.log $(TYPICAL_LIBERTY) $(HFO)
	$(HFO) energy-check --bench $< --liberty $(TYPICAL_LIBERTY)

# the input edge of a kit inverter, committed as char/driver_waveform.toml; not part of all
waveform: build/extracted/sg13g2_inv_1.spice benches/driver_waveform.sp benches/driver_waveform.py benches/spice_run.py | $(VENV)/ready
	rm -rf build/waveform
	$(PY) -m benches.driver_waveform --netlist $< --out build/waveform --table char/driver_waveform.toml

# calibration on the kit's own cells: hfo char runs unchanged on signoff's extraction of four kit
# cells, into a Liberty of their own, and the report sets its tables against the kit's
KIT := build/kitcells
KIT_PLAN := cells/kitcells.toml
KIT_CELLS := sg13g2_inv_2 sg13g2_inv_4 sg13g2_buf_4 sg13g2_buf_8
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$(TYPICAL).lib
KIT_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
KIT_CHAR = $(HFO) char $(1) --plan $(KIT_PLAN) --build $(2)
INNER_CELL := sg13g2_buf_4
INNER_FF := 1 2.5 4

$(KIT)/extracted/%.spice: build/extracted/%.spice
	@mkdir -p $(@D)
	cp $< $@

$(STAMPS)/kitcells/limit-deck/%: $(KIT)/extracted/%.spice $(KIT_PLAN) signoff/hfo.limits.toml char/driver_waveform.toml $(HFO)
	$(STAMP)
	$(call KIT_CHAR,limit-deck $*,$(KIT))
$(KIT)/char/limit/%/char.sp: $(STAMPS)/kitcells/limit-deck/% ;

$(KIT)/char/limit/%/run.log: $(KIT)/char/limit/%/char.sp $(KIT)/extracted/%.spice
	$(NGSPICE)

$(STAMPS)/kitcells/limit/%: $(KIT)/char/limit/%/run.log $(TEMPLATE) $(KIT_PLAN) signoff/hfo.limits.toml char/driver_waveform.toml $(HFO)
	$(STAMP)
	$(call KIT_CHAR,limit $*,$(KIT))
$(KIT)/char/limit/%/limit.json: $(STAMPS)/kitcells/limit/% ;

# the typical grid of the kit cells (kitcells) and of each copy of the inner-node sweep (inner_FF),
# which keeps the plain cell's max_capacitance, so its loads stay the kit's index
define KIT_GRID
$(STAMPS)/$(1)/deck/%: $(2)/char/limit/%/limit.json $(2)/extracted/%.spice $(KIT_PLAN) signoff/hfo.limits.toml char/driver_waveform.toml $(HFO)
	$$(STAMP)
	$$(call KIT_CHAR,deck $$* $(TYPICAL),$(2))
$(2)/char/$(TYPICAL)/%/char.sp: $(STAMPS)/$(1)/deck/% ;

$(2)/char/$(TYPICAL)/%/run.log: $(2)/char/$(TYPICAL)/%/char.sp $(2)/extracted/%.spice
	$$(NGSPICE)

$(STAMPS)/$(1)/reduce/%: $(2)/char/$(TYPICAL)/%/run.log $(2)/char/limit/%/limit.json $(KIT_PLAN) signoff/hfo.limits.toml char/driver_waveform.toml $(HFO)
	$$(STAMP)
	$$(call KIT_CHAR,reduce $$* $(TYPICAL),$(2))
$(2)/char/$(TYPICAL)/%/tables.json: $(STAMPS)/$(1)/reduce/% ;
endef
$(eval $(call KIT_GRID,kitcells,$(KIT)))

define INNER_COPY
$(KIT)/inner_$(1)/extracted/$(INNER_CELL).spice: build/extracted/$(INNER_CELL).spice benches/kit_calibration.py | $(VENV)/ready
	$(PY) -m benches.kit_calibration inner --netlist $$< --cell $(INNER_CELL) --femtofarads $(1) --out $$@

$(KIT)/inner_$(1)/char/limit/$(INNER_CELL)/limit.json: $(KIT)/char/limit/$(INNER_CELL)/limit.json
	@mkdir -p $$(@D)
	cp $$< $$@
$(eval $(call KIT_GRID,kitcells_inner_$(1),$(KIT)/inner_$(1)))
endef
$(foreach added,$(INNER_FF),$(eval $(call INNER_COPY,$(added))))

$(STAMPS)/kitcells/reports: $(KIT_LEF) benches/kit_calibration.py | $(VENV)/ready
	$(STAMP)
	$(PY) -m benches.kit_calibration reports --lef $(KIT_LEF) --out $(KIT)/reports $(KIT_CELLS)

KIT_TABLES := $(foreach cell,$(KIT_CELLS),$(KIT)/char/$(TYPICAL)/$(cell)/tables.json)
INNER_TABLES := $(foreach added,$(INNER_FF),$(KIT)/inner_$(added)/char/$(TYPICAL)/$(INNER_CELL)/tables.json)

$(KIT)/lib/hfo_stdcell_$(TYPICAL).lib: $(KIT_TABLES) $(STAMPS)/kitcells/reports $(KIT_PLAN) $(TEMPLATE) char/driver_waveform.toml $(HFO)
	$(HFO) liberty $(TYPICAL) --plan $(KIT_PLAN) --build $(KIT)

build/summaries/kit_calibration.txt: $(KIT)/lib/hfo_stdcell_$(TYPICAL).lib $(KIT_TABLES) $(INNER_TABLES) \
		$(foreach cell,$(KIT_CELLS),$(KIT)/char/limit/$(cell)/limit.json) $(KIT_LIBERTY) benches/kit_calibration.py | $(VENV)/ready
	@mkdir -p $(@D)
	{ echo "# written by make kitcells (benches/kit_calibration.py)"; $(PY) -m benches.kit_calibration report --kit-liberty $(KIT_LIBERTY) \
		--build $(KIT) --liberty $< --inner 0=$(KIT) $(foreach added,$(INNER_FF),$(added)=$(KIT)/inner_$(added)); } \
		> $(@D)/.kit_calibration.$$$$.txt && mv $(@D)/.kit_calibration.$$$$.txt $@

# the slew rule's limit fitted on the kit cells' limit runs; hfo char fit fails unless it is the
# limit the library states
build/summaries/slew_limit.txt: $(foreach cell,$(KIT_CELLS),$(KIT)/char/limit/$(cell)/limit.json) $(TEMPLATE) $(KIT_PLAN) $(HFO)
	@mkdir -p $(@D)
	$(call SUMMARY,slew_limit,hfo char fit,$(call KIT_CHAR,fit,$(KIT)))

kitcells: $(KIT)/lib/hfo_stdcell_$(TYPICAL).lib build/summaries/kit_calibration.txt build/summaries/slew_limit.txt

# the kit neighbours of the inbetween bench, which tests/test_inbetween.py runs against our Liberty
INBETWEEN_NETLISTS := $(addprefix build/extracted/,$(addsuffix .spice,sg13g2_inv_2 sg13g2_inv_4 sg13g2_buf_4 sg13g2_buf_8))

# demonstrator block wldec: ORFS places and routes the netlist of the drawn cells (hfo) and the
# same netlist with their lower and higher kit neighbours (kit_low, kit_high)
VARIANTS := hfo kit_low kit_high
WLDEC := build/wldec
WLDEC_GDS := $(foreach variant,$(VARIANTS),$(WLDEC)/$(variant)/6_final.gds)
WLDEC_RESULTS = $(WLDEC)/$*/results/ihp-sg13g2/wldec/base

# word-line facts of the kit's SRAM bit cell, and the die and core areas that follow from them
$(WLDEC)/wordline.toml: block/wldec/bitcell.py block/wldec/wordline.py | $(VENV)/ready
	$(PY) -m block.wldec.bitcell --kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_sram --facts $@

$(STAMPS)/floorplan: $(WLDEC)/wordline.toml $(TEMPLATE) block/wldec/floorplan.py block/wldec/wordline.py | $(VENV)/ready
	$(STAMP)
	$(PY) -m block.wldec.floorplan --wordline $< --template $(TEMPLATE) --out $(WLDEC)/floorplan.mk
$(WLDEC)/floorplan.mk: $(STAMPS)/floorplan ;

$(STAMPS)/wldec/%: cells/plan.toml block/wldec/netlist.py | $(VENV)/ready
	$(STAMP)
	$(PY) -m block.wldec.netlist --plan cells/plan.toml --variant $* --out $(WLDEC)/$*/wldec.v
$(WLDEC)/%/wldec.v: $(STAMPS)/wldec/% ;

# ORFS keeps its own dates, so the flow starts again from a clean folder
$(WLDEC)/%/6_final.gds: $(WLDEC)/%/wldec.v flow/hfo.mk $(addprefix block/wldec/,config.mk constraint.sdc pre_floorplan.tcl post_floorplan.tcl pdn.tcl) \
		$(LIBRARY_VIEWS) $(WLDEC)/floorplan.mk
	rm -rf $(WLDEC)/$*/results $(WLDEC)/$*/logs $(WLDEC)/$*/reports $(WLDEC)/$*/objects
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/wldec/config.mk WORK_HOME=$(CURDIR)/$(WLDEC)/$* \
		HFO_ROOT=$(CURDIR) HFO_CELLS="$(CELLS)" HFO_VARIANT=$* -j1 MAKEFLAGS= finish
	cp $(WLDEC_RESULTS)/6_final.odb $(WLDEC_RESULTS)/6_final.def $(WLDEC_RESULTS)/6_final.v $(WLDEC)/$*/
	cp $(WLDEC_RESULTS)/6_final.gds $@

# Flat R and C extraction of each routed variant for the access simulation, once without ORFS's
# decap and fill cells (extracted) and once with them (extracted_decaps). Magic runs in the output
# folder, because extresist writes its node file in the current one.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
FILLER_CELLS := sg13g2_decap_* sg13g2_fill_*

define EXTRACTION
$(WLDEC)/%/$(1)/wldec.spice: $(WLDEC)/%/6_final.gds block/wldec/extract.tcl
	rm -rf $$(@D) && mkdir -p $$(@D)
	cd $$(@D) && HFO_GDS=$(CURDIR)/$$< HFO_OUT=. HFO_LEAVE_OUT="$(2)" magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/block/wldec/extract.tcl < /dev/null > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	test -s $$@ && test -s $$(@D)/instances.txt
endef
$(eval $(call EXTRACTION,extracted,$(FILLER_CELLS)))
$(eval $(call EXTRACTION,extracted_decaps,))

# one access per address of each variant at each corner, one ngspice process each, and one per
# variant on the netlist that keeps the decap and fill cells
ACCESS := build/access
ACCESS_DECAPS := build/access_decaps
ADDRESSES := 0 1 2 3 4 5 6 7
ACCESS_RUNS := $(foreach variant,$(VARIANTS),$(foreach corner,$(CORNERS),$(foreach address,$(ADDRESSES),$(ACCESS)/$(variant)/$(corner)/$(address)/access.txt)))
ACCESS_DECAP_RUNS := $(foreach variant,$(VARIANTS),$(ACCESS_DECAPS)/$(variant)/$(TYPICAL)/0/access.txt)

define ACCESS_RUN
$(1)/$(2)/$(3)/$(4)/access.txt: $(WLDEC)/$(2)/$(5)/wldec.spice benches/access.sp benches/access.py benches/spice_run.py \
		block/wldec/constraint.sdc | $(VENV)/ready
	rm -rf $$(@D)
	$(PY) -m benches.access --netlist $$< --variant $(2) --corner $(3) --address $(4) --out $$(@D)
endef
$(foreach variant,$(VARIANTS),$(foreach corner,$(CORNERS),$(foreach address,$(ADDRESSES),\
	$(eval $(call ACCESS_RUN,$(ACCESS),$(variant),$(corner),$(address),extracted)))))
$(foreach variant,$(VARIANTS),$(eval $(call ACCESS_RUN,$(ACCESS_DECAPS),$(variant),$(TYPICAL),0,extracted_decaps)))

access: $(ACCESS_RUNS) $(ACCESS_DECAP_RUNS)

wldec: $(WLDEC_GDS)

# the block's reports: bit cell, word lines, instances, pin access and the access study; a
# failing check still writes its report, and wldec-check fails after the last one
WLDEC_SUMMARY = { $(if $(2),echo "# written by make wldec-check $(2)";) $(3); } > build/summaries/.$(1).$$$$.txt; status=$$?; \
	mv build/summaries/.$(1).$$$$.txt build/summaries/$(1).txt; cat build/summaries/$(1).txt; [ $$status = 0 ]

WORDLINES_HEADER = (block/wldec/check_wordlines.py), variant $$variant
INSTANCES_HEADER = (block/wldec/check_instances.py), variant $$variant

wldec-check: $(WLDEC_GDS) $(ACCESS_RUNS) $(ACCESS_DECAP_RUNS) $(WLDEC)/wordline.toml | $(VENV)/ready
	@mkdir -p build/summaries
	$(call WLDEC_SUMMARY,wldec_bitcell,,$(PY) -m block.wldec.bitcell --kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_sram)
	failed=0; for variant in $(VARIANTS); do \
		$(call WLDEC_SUMMARY,wldec_wordlines_$$variant,$(WORDLINES_HEADER),\
			$(PY) -m block.wldec.check_wordlines --def $(WLDEC)/$$variant/6_final.def \
				--wordline $(WLDEC)/wordline.toml --template $(TEMPLATE)) || failed=1; \
		$(call WLDEC_SUMMARY,wldec_instances_$$variant,$(INSTANCES_HEADER),\
			$(PY) -m block.wldec.check_instances --netlist $(WLDEC)/$$variant/wldec.v --final $(WLDEC)/$$variant/6_final.v) || failed=1; \
		openroad -python -no_init block/wldec/pin_access.py --odb $(WLDEC)/$$variant/6_final.odb \
			--log $(WLDEC)/$$variant/logs/ihp-sg13g2/wldec/base/5_2_route.log --out build/summaries/wldec_pin_access_$$variant.txt || failed=1; \
		cat build/summaries/wldec_pin_access_$$variant.txt; \
	done; \
	$(call WLDEC_SUMMARY,wldec_access_study,,$(PY) -m benches.access_report --runs $(ACCESS) --decaps $(ACCESS_DECAPS) \
		--variants $(VARIANTS) --corners $(CORNERS)) || failed=1; \
	exit $$failed

# the second measurements in tests/test_access_parasitics.py read the access runs
test: cells summaries kitcells $(LIBERTY) $(VERILOG) $(INBETWEEN_NETLISTS) $(ACCESS_RUNS) $(ACCESS_DECAP_RUNS) | $(VENV)/ready
	cargo test --release --locked
	$(HFO) verilog --check
	$(PY) -m pytest -q tests
	for cell in $(ENUMERATED); do $(HFO) enumerate $$cell || exit 1; done
	cat build/summaries/energy.txt build/summaries/pins.txt
	$(MAKE) wldec-check
	signoff run signoff/hfo.toml
	signoff run signoff/hfo_models.toml
	signoff run signoff/kitcells.toml
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@$(HFO) report

# the drawn checks on answers of seeds 2 to 6; not part of test, for its time
probe-seeds: cells | $(VENV)/ready
	failed=0; for seed in 2 3 4 5 6; do bash tests/seed_probe.sh $$seed || failed=1; done; exit $$failed

# ORFS's own gcd with the kit alone and with our cells, each with CTS's own buffer list and with
# sg13g2_buf_4, at the design's clock period (2.8 ns) and at 70 % of it
GCD := build/gcd
GCD_LIBRARIES := kit hfo
GCD_LISTS := cts buf4
GCD_PERIODS := 2p80 1p96
GCD_RUNS := $(foreach period,$(GCD_PERIODS),$(foreach library,$(GCD_LIBRARIES),$(foreach list,$(GCD_LISTS),$(library)_$(list)_$(period))))
GCD_SDC := $(FLOW_HOME)/designs/ihp-sg13g2/gcd/constraint.sdc

$(GCD)/constraint_1p96.sdc: $(GCD_SDC)
	@mkdir -p $(@D)
	sed 's/^set clk_period 2\.8$$/set clk_period 1.96/' $< > $@
	test "$$(diff $< $@ | grep -c '^>')" = 1

# One core per run, so that make -j runs them side by side. ORFS keeps its own dates, so each
# run starts again from a clean folder and records the commit it ran at.
define GCD_RUN
$(GCD)/$(1)_$(2)_$(3)/6_final.odb: flow/gcd/config.mk $(if $(filter hfo,$(1)),$(LIBRARY_VIEWS) flow/hfo.mk) $(if $(filter 1p96,$(3)),$(GCD)/constraint_1p96.sdc)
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
gcd-report: gcd flow/gcd/report.py | $(VENV)/ready
	{ echo "# written by make gcd-report (flow/gcd/report.py)"; $(PY) -m flow.gcd.report --runs $(GCD) --ours $(CELLS) \
		--kit-lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef $(GCD_RUNS); } > $(GCD)/.gcd.$$$$.txt && mv $(GCD)/.gcd.$$$$.txt $(GCD)/gcd.txt
	mkdir -p doc/reports/gcd && cp $(GCD)/gcd.txt doc/reports/gcd/gcd.txt
	cat doc/reports/gcd/gcd.txt

clean:
	rm -rf build

.PHONY: all cells char liberty verilog library summaries kitcells views test probe-seeds energy-check waveform wldec wldec-check access gcd gcd-report clean
.SECONDARY:

endif
