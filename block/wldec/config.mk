export PLATFORM = ihp-sg13g2
export DESIGN_NAME = wldec
export DESIGN_NICKNAME = wldec

export SYNTH_NETLIST_FILES = $(HFO_ROOT)/build/wldec/wldec.v
export VERILOG_FILES = $(HFO_ROOT)/build/wldec/wldec.v
export SDC_FILE = $(HFO_ROOT)/block/wldec/constraint.sdc

export ADDITIONAL_LEFS = $(foreach cell,$(HFO_CELLS),$(HFO_ROOT)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(HFO_ROOT)/lib/hfo_stdcell_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(HFO_ROOT)/build/gds/hfo_inv_3.gds \
                        $(HFO_ROOT)/build/gds/hfo_invhs_4.gds \
                        $(HFO_ROOT)/build/gds/hfo_buf_6.gds \
                        $(HFO_ROOT)/build/gds/hfo_clkbuf_6.gds

# die height from the word line (128 bit cells of 2.81 um) above the bottom row
export DIE_AREA = 0 0 120.96 381.78
export CORE_AREA = 17.28 18.9 103.68 362.88

export PLACE_DENSITY = 0.60
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1

export PRE_FLOORPLAN_TCL = $(HFO_ROOT)/block/wldec/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(HFO_ROOT)/block/wldec/post_floorplan.tcl
export PDN_TCL = $(HFO_ROOT)/block/wldec/pdn.tcl

export OR_SEED = 1
