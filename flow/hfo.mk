# hfo cells for an ORFS ihp-sg13g2 design, included from its config.mk

# A second include must change nothing, because doubled entries make yosys-abc abort in synthesis.
ifndef HFO_FRAGMENT_READ
HFO_FRAGMENT_READ := 1

# MAKEFILE_LIST names this file only while it is being read, so HFO_ROOT is set at once
ifeq ($(HFO_ROOT),)
HFO_ROOT := $(patsubst %/,%,$(dir $(abspath $(dir $(lastword $(MAKEFILE_LIST))))))
endif

# Every view comes from one build: `make library` in HFO_ROOT draws the GDS and LEF and writes the
# Liberty into build/, and HFO_VIEWS can name another folder laid out the same way.
HFO_VIEWS ?= $(HFO_ROOT)/build
HFO_RUN_LIBRARY := run `make library` in HFO_ROOT ($(HFO_ROOT)) first, or set HFO_ROOT or HFO_VIEWS to a built library

# drawn cells, as the built LEFs list them
ifeq ($(HFO_CELLS),)
HFO_CELLS := $(sort $(basename $(notdir $(wildcard $(HFO_VIEWS)/lef/hfo_*.lef))))
endif
HFO_GDS := $(foreach cell,$(HFO_CELLS),$(HFO_VIEWS)/gds/$(cell).gds)
HFO_LEF := $(foreach cell,$(HFO_CELLS),$(HFO_VIEWS)/lef/$(cell).lef)
HFO_TYP_LIB := $(HFO_VIEWS)/lib/hfo_stdcell_typ_1p20V_25C.lib
HFO_VIEW_FILES := $(HFO_GDS) $(HFO_LEF) $(HFO_TYP_LIB)

# views present
ifeq ($(HFO_CELLS),)
$(error hfo: no hfo_*.lef under $(HFO_VIEWS)/lef; $(HFO_RUN_LIBRARY))
endif
ifneq ($(words $(wildcard $(HFO_VIEW_FILES))),$(words $(HFO_VIEW_FILES)))
$(error hfo: $(filter-out $(wildcard $(HFO_VIEW_FILES)),$(HFO_VIEW_FILES)) missing; $(HFO_RUN_LIBRARY))
endif

# GDS as drawn
# An empty, cut or wrong GDS passes ORFS until its final merge, so each one is held to the
# checksum that `make cells` wrote for it. The check prints "checked" only when it ran to the end.
HFO_GDS_SUMS := hfo_gds.sha256
define HFO_GDS_CHECK
cd '$(HFO_VIEWS)/gds' 2> /dev/null || { echo "the folder cannot be read;"; exit; }; \
command -v sha256sum > /dev/null || { echo "sha256sum is not installed;"; exit; }; \
[ -s $(HFO_GDS_SUMS) ] || { echo "$(HFO_GDS_SUMS) is missing or empty;"; exit; }; \
grep -qvE '^[0-9a-f]{64}  hfo_[a-z0-9_]+[.]gds$$' $(HFO_GDS_SUMS) && { echo "$(HFO_GDS_SUMS) holds a line other than a checksum and a GDS name;"; exit; }; \
for file in $(notdir $(HFO_GDS)); do \
	sum=$$(awk -v file=$$file '$$2 == file' $(HFO_GDS_SUMS)); \
	if [ ! -s $$file ]; then echo "$$file is empty;"; \
	elif [ -z "$$sum" ]; then echo "$$file is not listed in $(HFO_GDS_SUMS);"; \
	elif ! echo "$$sum" | sha256sum --check --status; then echo "$$file differs from its checksum in $(HFO_GDS_SUMS);"; \
	fi; \
done; \
echo checked
endef
HFO_GDS_STATE := $(shell $(HFO_GDS_CHECK))
ifneq ($(HFO_GDS_STATE),checked)
$(error hfo: $(HFO_VIEWS)/gds does not hold the GDS that `make cells` drew, because $(filter-out checked,$(HFO_GDS_STATE)) $(HFO_RUN_LIBRARY))
endif

export ADDITIONAL_LEFS += $(HFO_LEF)
export ADDITIONAL_GDS += $(HFO_GDS)

# This platform reads only ADDITIONAL_TYP_LIBS into its corner; ADDITIONAL_LIBS alone only
# blackboxes the cells in synthesis. Our slow Liberty is at 25 C and the platform's slow
# corner at 125 C, so only the typical corner is given until a 125 C corner exists.
export ADDITIONAL_LIBS += $(HFO_TYP_LIB)
export ADDITIONAL_TYP_LIBS += $(HFO_TYP_LIB)

# the skewed inverters are for hand placement, never for the resizer
export DONT_USE_CELLS += $(filter hfo_invhs_% hfo_invls_%,$(HFO_CELLS))

# Without a list, CTS infers its buffers and a *CLKBUF* name wins over every other one, so
# our clock buffers would become CTS's only buffers by accident. The list is stated instead, and
# was chosen on ORFS's gcd (doc/reports/gcd/gcd.txt): hfo_clkbuf_6 alone gave 3.0 % less power
# than sg13g2_buf_4 alone at 2.8 ns and 6.0 % less at 1.96 ns, where its worst slack was 5 ps
# lower. The default is the drawn clock buffers in HFO_CELLS, hfo_clkbuf_6 for the whole library.
HFO_CLOCK_BUFFERS := $(filter hfo_clkbuf_%,$(HFO_CELLS))
ifneq ($(HFO_CLOCK_BUFFERS),)
export CTS_BUF_LIST ?= $(HFO_CLOCK_BUFFERS)
endif

# A stated list may name kit cells, but an hfo cell outside HFO_CELLS is loaded by no view and
# stops CTS with CTS-0126 only after placement.
HFO_UNLOADED_CLOCK_CELLS := $(filter-out $(HFO_CELLS),$(filter hfo_%,$(CTS_BUF_LIST)))
ifneq ($(HFO_UNLOADED_CLOCK_CELLS),)
$(error hfo: CTS_BUF_LIST names $(HFO_UNLOADED_CLOCK_CELLS), which HFO_CELLS ($(HFO_CELLS)) does not hold)
endif

endif
