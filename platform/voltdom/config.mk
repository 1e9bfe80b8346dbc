# voltdom platform for OpenROAD-flow-scripts: the voltdom dynamic-logic cells on their 0.46 x 2.38 um row
# (site voltdom_site) in SKY130. Use: make -f $FLOW_HOME/Makefile PLATFORM_DIR=<voltdom>/platform/voltdom
# DESIGN_CONFIG=<your config.mk> (see platform/voltdom/README.md). Laid out like ORFS's own platforms: one
# section per flow stage, `?=` where a design may override, one small Tcl file per concern.
# The cells' GDS are built by the voltdom Makefile (`make gds`, into build/gds/) and read at run time.

export PROCESS = 130

#-----------------------------------------------------
# Where voltdom lives: this folder is <voltdom>/platform/voltdom; VOLTDOM_BUILD is voltdom's build folder
# (`make B=...` in voltdom moves it; pass the same folder here)
#-----------------------------------------------------
export VOLTDOM_HOME  ?= $(abspath $(PLATFORM_DIR)/../..)
export VOLTDOM_BUILD ?= $(VOLTDOM_HOME)/build
# the library cells are the cell folders (variants such as damaged copies are not library cells)
VOLTDOM_CELLS := $(sort $(notdir $(patsubst %/layout.tcl,%,$(wildcard $(VOLTDOM_HOME)/cells/*/layout.tcl))))

#-----------------------------------------------------
# Tech / libs: the committed views (views/), the GDS built from the cells' Tcl
#-----------------------------------------------------
# lef/voltdom_tech.tlef links to views/voltdom.tlef: OpenROAD names a LEF library after its file, and the
# tech LEF and the cell LEF both called voltdom.* collide ("library (voltdom) already exists")
export TECH_LEF  = $(PLATFORM_DIR)/lef/voltdom_tech.tlef
export SC_LEF    = $(VOLTDOM_HOME)/views/voltdom.lef
export LIB_FILES = $(VOLTDOM_HOME)/views/voltdom__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(foreach c,$(VOLTDOM_CELLS),$(VOLTDOM_BUILD)/gds/$(c).gds) $(ADDITIONAL_GDS)
# the other corners, for a user's own sign-off STA (the flow itself times at tt)
export VOLTDOM_LIB_SS = $(VOLTDOM_HOME)/views/voltdom__ss_100C_1v60.lib
export VOLTDOM_LIB_FF = $(VOLTDOM_HOME)/views/voltdom__ff_n40C_1v95.lib

export DONT_USE_CELLS ?=
# filler after detailed routing (5_3_fillcell): decap first, then fill, as blocks/showcase/flow.tcl does
export FILL_CELLS ?= voltdom__decap_8 voltdom__decap_4 voltdom__fill_2 voltdom__fill_1

#-----------------------------------------------------
# Synthesis: Yosys cannot map logic onto dynamic (clocked, precharged) gates, so a design brings a
# gate-level netlist of voltdom cells and sets SYNTH_NETLIST_FILES (ORFS then skips Yosys mapping).
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = voltdom__tiehi_1 HI
export TIELO_CELL_AND_PORT = voltdom__tielo_1 LO

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = voltdom_site
# the floorplan's timing repair needs a buffer cell; with none in the library ORFS is told to only remove
# buffers (there are none to remove), so the netlist stays as given
export REMOVE_ABC_BUFFERS = 1
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = voltdom__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

#-----------------------------------------------------
# Place: the library has no buffer or inverter, so nothing may be inserted for ports, timing or fanout
# (timing is signed off by OpenSTA on the netlist as given, see docs/block.md)
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60
export DONT_BUFFER_PORTS = 1
# platform.tcl: the buffer-inserting repair_design step says so in the log instead of failing (RSZ-0022)
export PLATFORM_TCL = $(PLATFORM_DIR)/platform.tcl
export GPL_TIMING_DRIVEN ?= 0

#-----------------------------------------------------
# CTS: no clock buffer in the library; the clock is routed as a net (see README.md)
#-----------------------------------------------------
export SKIP_CTS_REPAIR_TIMING = 1

#-----------------------------------------------------
# Route: signals on met2..met4, pin landing by via stacks from li1 pins up to met1 (the cells' pins are
# li1 and the xc cells' inputs sit 0.44 um apart, under the 0.46 met2 pitch: met1 wires there leave
# spacing violations, found with blocks/showcase/flow.tcl)
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= met2
export MIN_CLK_ROUTING_LAYER ?= met2
export MAX_ROUTING_LAYER ?= met4
export VIA_IN_PIN_MIN_LAYER ?= li1
export VIA_IN_PIN_MAX_LAYER ?= met1
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SKIP_INCREMENTAL_REPAIR ?= 1

#-----------------------------------------------------
# Finish: GDS merge by KLayout (def2stream) with the SKY130 GDS layer numbers of voltdom.lyt; no metal fill
#-----------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/voltdom.lyt
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1

#-----------------------------------------------------
# Threads: OpenMP threads that spin while waiting made global placement of the 14-cell showcase take 20..40 s
# instead of under 1 s with NUM_CORES=8 on a busy shared machine; passive waiting removes that
#-----------------------------------------------------
export OMP_WAIT_POLICY ?= PASSIVE
