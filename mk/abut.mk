# Abutment on the sign-off merge (issue 9): GDS merged by KLayout from each cell's own GDS, no Magic parent
# (scripts/abut_merge.py, scripts/abut_check.sh). abut-klayout/abut-magic: every ordered pair of library cells
# in N|N, N|MY, MY|N, MY|MY, N and MX rows sharing both rails, taps at the tap pitch, in the kit deck and Magic
# drc(full); abut-npc4: npc to gate (npc.4, in neither deck). abut-macro-<m>, abut-block: Magic-written macro/block GDS with each library cell replaced by its own
# GDS and Magic's parent implant patches removed (scripts/signoff_merge.py). damage-abut-*: damaged copies fail.
ABUT_PY  ?= $(or $(PYTHON_EXE),python3)
ABUT_ENV := BUILD=$(B) CELLS="$(FOLDERS)" PY=$(ABUT_PY)
ABUT_SRC := scripts/abut_check.sh scripts/abut_merge.py scripts/drc_gds_magic.tcl scripts/drc_report.tcl scripts/drc_klayout.sh tech/rules.tcl
ABUT_MACROS := $(sort $(patsubst macros/%/macro.tcl,%,$(wildcard macros/*/macro.tcl)))
ABUT_MACRO_RES := $(foreach m,$(ABUT_MACROS),$(R)/abut-macro-$(m).res)
ABUT_RES := $(R)/abut-klayout.res $(R)/abut-magic.res $(R)/abut-npc4.res $(ABUT_MACRO_RES) $(R)/abut-block.res \
            $(R)/damage-abut-nsdm.res $(R)/damage-abut-diff.res $(R)/damage-abut-npc4.res $(R)/damage-abut-signoff.res
EXTRA_RES += $(ABUT_RES)
.PHONY: abut

$(R)/abut-klayout.res $(R)/abut-magic.res $(R)/abut-npc4.res &: $(ABUT_SRC) scripts/npc_gate.py $(foreach c,$(FOLDERS),$(B)/gds/$(c).gds $(B)/lef/$(c).lef)
	@mkdir -p $(R); $(ABUT_ENV) scripts/abut_check.sh pairs
$(R)/damage-abut-nsdm.res $(R)/damage-abut-diff.res $(R)/damage-abut-npc4.res $(R)/damage-abut-signoff.res &: $(R)/abut-klayout.res $(R)/abut-magic.res $(R)/abut-npc4.res \
        tests/abut_damage.py scripts/signoff_merge.py $(R)/macro-sr_chain.res
	@mkdir -p $(R); $(ABUT_ENV) scripts/abut_check.sh damage
$(R)/abut-macro-%.res: $(R)/macro-%.res scripts/signoff_merge.py $(ABUT_SRC)
	@$(ABUT_ENV) scripts/abut_check.sh signoff macro-$* $(B)/macros/$$(sed -n 's/^set cellname \([^ ]*\).*/\1/p' macros/$*/macro.tcl).gds \
	   $$(sed -n 's/^set cellname \([^ ]*\).*/\1/p' macros/$*/macro.tcl)
# the showcase block as block_run.sh writes it (Magic merge of the routed DEF)
$(R)/abut-block.res: $(R)/block-drc_klayout.res scripts/signoff_merge.py $(ABUT_SRC)
	@$(ABUT_ENV) scripts/abut_check.sh signoff block $(B)/block/showcase/magic/voltdom_showcase.gds voltdom_showcase

abut: $(ABUT_RES)
	@cat $^
