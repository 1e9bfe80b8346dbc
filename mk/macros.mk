# Macros (issue 4): each folder macros/<m>/ (macro.tcl, hand-written voltdom__<m>.spice, cells) is tiled and
# wired by lib/tile.tcl in Magic, then checked by tests/macro_check.sh: Magic drc(full), the KLayout deck, netgen
# LVS against the hand netlist. One run writes $(B)/results/macro-<m>.res and $(B)/macros/voltdom__<m>.{gds,
# lvs.spice,pex.spice}. reg_pair is the small demonstrator; xc_chain, sr_chain, kit_chain feed bench/energy.
MACROS    := $(sort $(patsubst macros/%/macro.tcl,%,$(wildcard macros/*/macro.tcl)))
MACRO_RES := $(foreach m,$(MACROS),$(R)/macro-$(m).res)
EXTRA_RES += $(MACRO_RES)
# a literal % inside a pattern rule's prerequisites would be taken for the stem
PCT := %
.PHONY: macros
macros: $(MACRO_RES)
	@cat $^
.SECONDEXPANSION:
$(R)/macro-%.res: macros/%/macro.tcl macros/%/cells macros/$$*/voltdom__$$*.spice lib/tile.tcl scripts/build_macro.tcl \
                  tests/macro_check.sh scripts/schematic.tcl tech/domino.tcl \
                  $$(foreach c,$$(filter voltdom__$$(PCT),$$(shell cat macros/$$*/cells)),$(B)/mag/$$(c).mag $(B)/lef/$$(c).lef) \
                  $(B)/lef/voltdom__tap_1.lef $(B)/lef/voltdom__fill_1.lef $(B)/lef/voltdom__fill_2.lef | $(STAMP)
	@mkdir -p $(R); t=$$(date +%s); tests/macro_check.sh $* >/dev/null 2>&1 || echo "FAIL macro-$* tests/macro_check.sh exited non-zero" >$@; \
	 scripts/progress.sh macros $(words $(MACROS)) $$t macro $*
$(B)/macros/voltdom__%.pex.spice: $(R)/macro-%.res ;
