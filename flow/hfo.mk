# hfo cells for an ORFS ihp-sg13g2 design: include this file from the design's config.mk

# MAKEFILE_LIST names this file only while it is being read, so HFO_ROOT is set at once
ifeq ($(HFO_ROOT),)
HFO_ROOT := $(patsubst %/,%,$(dir $(abspath $(dir $(lastword $(MAKEFILE_LIST))))))
endif

# Every view comes from one build: `make library` in HFO_ROOT draws the GDS and LEF and writes the
# Liberty into build/, and HFO_VIEWS can name another folder laid out the same way.
HFO_VIEWS ?= $(HFO_ROOT)/build

# drawn cells, as the built LEFs list them
ifeq ($(HFO_CELLS),)
HFO_CELLS := $(sort $(basename $(notdir $(wildcard $(HFO_VIEWS)/lef/hfo_*.lef))))
endif
HFO_GDS := $(foreach cell,$(HFO_CELLS),$(HFO_VIEWS)/gds/$(cell).gds)
HFO_LEF := $(foreach cell,$(HFO_CELLS),$(HFO_VIEWS)/lef/$(cell).lef)
HFO_TYP_LIB := $(HFO_VIEWS)/lib/hfo_stdcell_typ_1p20V_25C.lib
HFO_VIEW_FILES := $(HFO_GDS) $(HFO_LEF) $(HFO_TYP_LIB)

ifeq ($(HFO_CELLS),)
$(error hfo: no hfo_*.lef under $(HFO_VIEWS)/lef; run `make library` in $(HFO_ROOT) first)
endif
ifneq ($(words $(wildcard $(HFO_VIEW_FILES))),$(words $(HFO_VIEW_FILES)))
$(error hfo: $(filter-out $(wildcard $(HFO_VIEW_FILES)),$(HFO_VIEW_FILES)) missing; run `make library` in $(HFO_ROOT) first)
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
# lower.
export CTS_BUF_LIST ?= hfo_clkbuf_6
