# Macros (issue 4): each folder macros/<m>/ (macro.tcl, hand-written voltdom__<m>.spice, cells) is tiled and
# wired by lib/tile.tcl in Magic, then checked by tests/macro_check.sh: Magic drc(full), the KLayout deck, netgen
# LVS against the hand netlist. One run writes $(B)/results/macro-<m>.res and $(B)/macros/voltdom__<m>.{gds,
# lvs.spice,pex.spice}. reg_pair is the small demonstrator; xc_chain, sr_chain, kit_chain feed bench/energy.
MACROS    := $(sort $(patsubst macros/%/macro.tcl,%,$(wildcard macros/*/macro.tcl)))
# DRIVE (1, 2, 4; make DRIVE=2): the chain macros are built from the dynamic cells of that drive (voltdom__xcnand4_2 ...);
# a drive whose cells are not in the library stops make before anything is built. The value goes to the macro scripts
# as VD_DRIVE and into a stamp, so a changed drive rebuilds the chain macros.
MACRO_DRIVE := $(or $(DRIVE),1)
DYN_CELLS   := voltdom__xcnand4 voltdom__xcnor4 voltdom__srand4 voltdom__sror4
# (the check that the drive's cells exist is in mk/energy.mk, the first fragment that writes a file when make reads it)
export VD_DRIVE := $(MACRO_DRIVE)
DRIVE_STAMP := $(B)/drive.stamp
$(shell mkdir -p $(B); [ -f $(DRIVE_STAMP) ] || { echo 1 >$(DRIVE_STAMP); touch -d @0 $(DRIVE_STAMP); }; [ "$$(cat $(DRIVE_STAMP))" = "$(MACRO_DRIVE)" ] || echo $(MACRO_DRIVE) >$(DRIVE_STAMP))
# the cells a macro is made of (macros/<m>/cells, the dynamic ones at the drive asked for)
macro_cells = $(foreach c,$(shell cat macros/$(1)/cells),$(if $(filter $(addsuffix _1,$(DYN_CELLS)),$(c)),$(patsubst %_1,%_$(MACRO_DRIVE),$(c)),$(c)))
MACRO_RES := $(foreach m,$(MACROS),$(R)/macro-$(m).res)
EXTRA_RES += $(MACRO_RES)
# a literal % inside a pattern rule's prerequisites would be taken for the stem
PCT := %
.PHONY: macros
macros: $(MACRO_RES)
	@cat $^
.SECONDEXPANSION:
$(R)/macro-%.res: macros/%/macro.tcl macros/%/cells macros/$$*/voltdom__$$*.spice lib/tile.tcl scripts/build_macro.tcl \
                  tests/macro_check.sh scripts/schematic.tcl tech/domino.tcl tech/decap.tcl \
                  $$(foreach c,$$(filter voltdom__$$(PCT),$$(call macro_cells,$$*)),$(B)/mag/$$(c).mag $(B)/lef/$$(c).lef) \
                  $$(if $$(filter $(addsuffix _1,$(DYN_CELLS)),$$(shell cat macros/$$*/cells)),$(DRIVE_STAMP)) \
                  $(B)/lef/voltdom__tap_1.lef $(B)/lef/voltdom__fill_1.lef $(B)/lef/voltdom__fill_2.lef | $(STAMP)
	@mkdir -p $(R); t=$$(date +%s); tests/macro_check.sh $* >/dev/null 2>&1 || echo "FAIL macro-$* tests/macro_check.sh exited non-zero" >$@; \
	 scripts/progress.sh macros $(words $(MACROS)) $$t macro $*
$(B)/macros/voltdom__%.pex.spice: $(R)/macro-%.res ;
