# ORFS design config of the showcase block on the voltdom platform (platform/voltdom): the same netlist,
# constraints and floorplan as blocks/showcase/flow.tcl, run by OpenROAD-flow-scripts instead of plain Tcl.
# Run: make -f $FLOW_HOME/Makefile PLATFORM_DIR=$PWD/platform/voltdom DESIGN_CONFIG=$PWD/blocks/showcase/config.mk
#      WORK_HOME=$PWD/build/orfs   (mk/orfs.mk does this in `make test`)
export DESIGN_NAME = voltdom_showcase
export DESIGN_NICKNAME = showcase
export PLATFORM    = voltdom

VOLTDOM_SHOWCASE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
# a gate-level netlist of voltdom cells: no synthesis (see platform/voltdom/config.mk)
export SYNTH_NETLIST_FILES ?= $(VOLTDOM_SHOWCASE)showcase.v
export SDC_FILE = $(VOLTDOM_SHOWCASE)showcase.sdc
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)

# 10 rows of 96 sites (44.16 x 23.80 um core; 7 x 80 until the SR drives, clkdly_1 and the XC AND2/MAJ3 joined,
# 66 sites until the xc _2 pair joined: at 59 % the router took 10x
# longer), a one-row margin above and below and 6 sites left and right for the IO pins: as blocks/showcase/flow.tcl
export DIE_AREA  = 0 0 49.68 28.56
export CORE_AREA = 2.76 2.38 46.92 26.18
