# OpenROAD-flow-scripts on the voltdom platform (issue 10, "for users"): platform/voltdom with the showcase
# design config blocks/showcase/config.mk, run by ORFS from floorplan to detailed route and GDS merge, then
# route, kit-deck, Magic and LVS checks on its GDS and their damage test (scripts/orfs_run.sh, docs/orfs.md).
# Needs FLOW_HOME (the ORFS flow folder); `make orfs` runs only this.
ORFS_RES := $(foreach k,route drc_klayout drc_magic lvs damage,$(R)/orfs-$(k).res)
ORFS_DEPS := $(wildcard platform/voltdom/* platform/voltdom/lef/*) blocks/showcase/config.mk blocks/showcase/showcase.v \
             blocks/showcase/showcase.sdc views/voltdom.tlef views/voltdom.lef views/voltdom__tt_025C_1v80.lib \
             $(foreach c,$(FOLDERS),$(B)/gds/$(c).gds cells/$(c)/$(c).spice) tech/rules.tcl tech/domino.tcl \
             scripts/orfs_run.sh scripts/orfs_gds_magic.tcl scripts/orfs_shift.py scripts/block_lvs.sh \
             scripts/schematic.tcl scripts/drc_klayout.sh scripts/drc_report.tcl
.PHONY: orfs
$(ORFS_RES) &: $(ORFS_DEPS)
	@mkdir -p $(R) $(B)/log; scripts/orfs_run.sh >$(B)/log/orfs.log 2>&1 \
	 || echo "FAIL orfs-route scripts/orfs_run.sh exited non-zero ($(B)/log/orfs.log)" >$(R)/orfs-route.res
orfs: $(ORFS_RES)
	@cat $^
EXTRA_RES += $(ORFS_RES)
