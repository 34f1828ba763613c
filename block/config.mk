export DESIGN_NAME = tritbank_block
export DESIGN_NICKNAME = tritbank_block
export PLATFORM = sky130hd

export BLOCK_HOME := $(abspath $(dir $(DESIGN_CONFIG)))
export TRITBANK_HOME := $(abspath $(BLOCK_HOME)/..)
export PYTHONPATH := $(TRITBANK_HOME)$(if $(PYTHONPATH),:$(PYTHONPATH))

# NETLIST AND VIEWS
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/tritbank_block.v
export SDC_FILE = $(BLOCK_HOME)/tritbank_block.sdc
export ADDITIONAL_LEFS = $(TRITBANK_HOME)/lef/tritbank.lef
export ADDITIONAL_LIBS = $(TRITBANK_HOME)/lib/tritbank__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,tpti_1 tnti_1 tsti_1 tdff2_1 tdrv_1,$(TRITBANK_HOME)/build/gds/$(cell).gds)

# FLOORPLAN
export DIE_AREA = 0 0 50 48
export CORE_AREA = 5.06 5.44 44.62 40.80
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/keep_trit.tcl
export TAPCELL_TCL = $(BLOCK_HOME)/taps.tcl
export PDN_TCL = $(BLOCK_HOME)/pdn.tcl
export POST_PDN_TCL = $(BLOCK_HOME)/vmid_rails.tcl

# TRIT NETS
# Port buffering would put a kit buffer on every trit port. Repair has no such switch and is held off
# trit nets by the dont_touch marks of keep_trit.tcl.
export DONT_BUFFER_PORTS = 1

# ROUTING
# A clean route of this block takes 3 iterations. The cap ends a run that cannot converge within the CI budget.
export DETAILED_ROUTE_END_ITERATION = 10
