export PLATFORM = ihp-sg13g2
export DESIGN_NAME = wldec
export DESIGN_NICKNAME = wldec

# variant: hfo, kit_low or kit_high (block/wldec/netlist.py)
HFO_VARIANT ?= hfo
export SYNTH_NETLIST_FILES = $(HFO_ROOT)/build/wldec/$(HFO_VARIANT)/wldec.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(HFO_ROOT)/block/wldec/constraint.sdc

include $(HFO_ROOT)/flow/hfo.mk

# our cells stay loaded in the kit variants, so that repair_design can be kept off them
ifneq ($(HFO_VARIANT),hfo)
export DONT_USE_CELLS += $(HFO_CELLS)
endif

# die and core areas from the word-line facts (block/wldec/floorplan.py)
include $(HFO_ROOT)/build/wldec/floorplan.mk

export PLACE_DENSITY = 0.60
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1

export PRE_FLOORPLAN_TCL = $(HFO_ROOT)/block/wldec/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(HFO_ROOT)/block/wldec/post_floorplan.tcl
export PDN_TCL = $(HFO_ROOT)/block/wldec/pdn.tcl

export OR_SEED = 1
