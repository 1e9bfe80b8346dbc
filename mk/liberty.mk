# Liberty views (issue 5): bench/liberty/char.py characterizes every library cell (FOLDERS, not variants) on
# its extracted netlist at three corners, one target per unit (cell) and corner; `make liberty` writes $(B)/liberty/voltdom__<corner>.lib,
# `make liberty-update` copies them to views/. Checks in `make test` (docs/liberty.md):
#   liberty-views.res   committed views/*.lib equal the regenerated ones
#   liberty-arcs.res    one arc per cell re-simulated from scratch (bench/liberty/verify.py) within 10 %
#   liberty-sta.res     OpenSTA reads every view without error or warning (and rejects tests/cases/liberty_sta_bad.lib)
#   liberty-damage.res  copies of a view with one delay halved (tests/cases/liberty_damage.txt) fail the arc check
#   liberty-leak.res    no leakage value at ff -40 C above tt 25 C (bench/liberty/leak_check.py), and a copy with the
#                       pre-fix XC precharge value fails it
#   sta-<chain>.res     OpenSTA's evaluation delay of each domino chain macro (hand netlist as Verilog, wire caps from
#                       the extraction) within 15 % of ngspice's on the extraction (the energy bench's quick run, tt
#                       and ss), and a view with the path's most used data arc halved fails it (bench/liberty/sta_chain.py)
#   liberty-op.res      a leakage op that ngspice solves only by its transient fallback is flagged, and the bench's
#                       Newton limit gives the DC solution; the register's old 1 us leakage transient is flagged
#                       unsettled and LEAK_T passes (tests/liberty_op.py)
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LIB_GEN     := $(foreach c,$(LIB_CORNERS),$(B)/liberty/voltdom__$(c).lib)
LIB_VIEWS   := $(foreach c,$(LIB_CORNERS),views/voltdom__$(c).lib)
LIB_NETS    := $(foreach c,$(FOLDERS),$(B)/spice/$(c).pex.spice)
LIB_PY      := bench/liberty/char.py bench/liberty/deck.py bench/liberty/model.py
# units: one per cell with timing arcs and one ("others") for the cells without; each unit x corner is one target
# and one ngspice session, so make's -j sets how many run at once; the corner's .lib is assembled from its parts
COMMA := ,
LIB_UNITLINES := $(shell python3 bench/liberty/char.py units $(FOLDERS) 2>/dev/null)
lu_name  = $(firstword $(subst :, ,$(1)))
lu_cells = $(subst $(COMMA), ,$(word 2,$(subst :, ,$(1))))
LIB_UNITS := $(foreach u,$(LIB_UNITLINES),$(call lu_name,$(u)))
LIB_NU    := $(words $(foreach c,$(LIB_CORNERS),$(LIB_UNITS)))
LIB_PARTS  = $(foreach u,$(LIB_UNITS),$(B)/liberty/$(1)/$(u).part)
define lib_unit
$(B)/liberty/$(1)/$(call lu_name,$(2)).part: $(LIB_PY) $(foreach c,$(call lu_cells,$(2)),$(B)/spice/$(c).pex.spice $(B)/lef/$(c).lef cells/$(c)/$(c).v) | $(STAMP)
	@mkdir -p $$(@D) $(B)/log; t=$$$$(date +%s); \
	 python3 bench/liberty/char.py unit $(1) $(B) $$@ $(call lu_name,$(2)) $(call lu_cells,$(2)) >$(B)/log/liberty-$(1)-$(call lu_name,$(2)).log 2>&1 \
	   || { tail -5 $(B)/log/liberty-$(1)-$(call lu_name,$(2)).log; rm -f $$@; exit 1; }; \
	 scripts/progress.sh liberty $(LIB_NU) $$$$t liberty $(firstword $(subst _, ,$(1))) $(call lu_name,$(2))
endef
$(foreach c,$(LIB_CORNERS),$(foreach u,$(LIB_UNITLINES),$(eval $(call lib_unit,$(c),$(u)))))

.PHONY: liberty liberty-update
$(B)/liberty/voltdom__%.lib: $(LIB_PY) $$(call LIB_PARTS,$$*) | $(STAMP)
	@python3 bench/liberty/char.py units $(FOLDERS) >/dev/null   # a library cell char.py cannot characterize stops here
	@python3 bench/liberty/char.py assemble $* $(B) $@.tmp $(call LIB_PARTS,$*) && mv $@.tmp $@; echo "characterized $*"
liberty: $(LIB_GEN)
liberty-update: $(LIB_GEN)
	cp $(LIB_GEN) views/

# every part listed first, longest units first over all corners: make starts them in this order
LIB_ORDERED := $(foreach u,$(LIB_UNITS),$(foreach c,$(LIB_CORNERS),$(B)/liberty/$(c)/$(u).part))
$(R)/liberty-views.res: $(LIB_ORDERED) $(LIB_GEN) $(LIB_VIEWS)
	@mkdir -p $(R); for c in $(LIB_CORNERS); do g=$(B)/liberty/voltdom__$$c.lib; v=views/voltdom__$$c.lib; \
	  if cmp -s $$g $$v; then echo "PASS liberty-view-$$c $$v equals the regenerated $$g"; \
	  else echo "FAIL liberty-view-$$c $$v differs from the regenerated $$g ($$(diff $$g $$v 2>&1 | grep -c '^[<>]') lines; make liberty-update)"; fi; done >$@
# one arc per cell re-simulated, one session per corner (each a target, re-run by every make test)
LIB_ARCS := $(foreach c,$(LIB_CORNERS),$(B)/liberty/arcs-$(c).res)
TEST_RERUN += $(LIB_ARCS)
$(B)/liberty/arcs-%.res: bench/liberty/verify.py views/voltdom__%.lib $(LIB_NETS)
	@mkdir -p $(@D); t=$$(date +%s); rm -f $@; \
	 python3 bench/liberty/verify.py views/voltdom__$*.lib $(B) $@ >/dev/null 2>&1 || \
	   echo "FAIL liberty-arc-$* verify.py did not run ($(B)/liberty/verify-$*)" >$@; \
	 scripts/progress.sh liberty-arcs $(words $(LIB_CORNERS)) $$t liberty arcs $*
$(R)/liberty-arcs.res: $(LIB_ARCS)
	@mkdir -p $(R); cat $^ >$@.tmp && mv $@.tmp $@
$(R)/liberty-sta.res: bench/liberty/sta_check.sh $(LIB_VIEWS) tests/cases/liberty_sta_bad.lib
	@mkdir -p $(R) $(B)/liberty; bench/liberty/sta_check.sh $(B)/liberty $(LIB_VIEWS) >$@ 2>/dev/null; \
	 if bench/liberty/sta_check.sh $(B)/liberty tests/cases/liberty_sta_bad.lib 2>/dev/null | grep -q ^FAIL; \
	 then echo "PASS damage-liberty-sta OpenSTA check rejects tests/cases/liberty_sta_bad.lib"; \
	 else echo "FAIL damage-liberty-sta OpenSTA check accepted tests/cases/liberty_sta_bad.lib"; fi >>$@
$(R)/liberty-damage.res: tests/liberty_damage.sh tests/liberty_halve.py tests/cases/liberty_damage.txt bench/liberty/verify.py $(LIB_VIEWS) $(LIB_NETS)
	@mkdir -p $(R) $(B)/liberty; t=$$(date +%s); tests/liberty_damage.sh $(B) views/voltdom__tt_025C_1v80.lib >$@ 2>$(B)/liberty/damage.log || \
	  echo "FAIL damage-liberty script error ($(B)/liberty/damage.log)" >>$@; scripts/progress.sh liberty-damage 1 $$t liberty damage tests

# cold corner against tt; the damaged copy has xcnand4_1's precharge leakage as the transient fallback gave it
LIB_COLD := views/voltdom__ff_n40C_1v95.lib
LIB_TT   := views/voltdom__tt_025C_1v80.lib
$(R)/liberty-leak.res: bench/liberty/leak_check.py $(LIB_COLD) $(LIB_TT)
	@mkdir -p $(R) $(B)/liberty; python3 bench/liberty/leak_check.py $(LIB_COLD) $(LIB_TT) >$@.tmp; \
	 sed '/cell (voltdom__xcnand4_1)/,/^  }/ s/\(when : "!CLK" ; value : \)[^ ]*/\1643.8/' $(LIB_COLD) >$(B)/liberty/leak-dmg.lib; \
	 if python3 bench/liberty/leak_check.py $(B)/liberty/leak-dmg.lib $(LIB_TT) dmg | grep -q '^FAIL liberty-leak-dmg-voltdom__xcnand4_1 '; \
	 then echo "PASS damage-liberty-leak a copy of $(LIB_COLD) with xcnand4_1 !CLK at 643.8 nW (the fallback value) fails"; \
	 else echo "FAIL damage-liberty-leak a copy of $(LIB_COLD) with xcnand4_1 !CLK at 643.8 nW passed the leakage check"; fi >>$@.tmp; \
	 mv $@.tmp $@
$(R)/liberty-op.res: tests/liberty_op.py bench/liberty/leak_check.py $(LIB_PY) $(LIB_TT) $(B)/spice/voltdom__xcnand4_1.pex.spice $(B)/spice/voltdom__dfn_1.pex.spice
	@mkdir -p $(R) $(B)/liberty; python3 tests/liberty_op.py $(B) $(LIB_TT) >$@.tmp 2>$(B)/liberty/optest.log || \
	  echo "FAIL liberty-op script error ($(B)/liberty/optest.log)" >>$@.tmp; mv $@.tmp $@

# OpenSTA times the domino chains (issue 11): every chain macro with dynamic cells (kit_chain has none), at the
# corners of the energy bench's quick run (its `eval` column is the ngspice side; those sessions re-run in every make test)
STA_CHAINS  := $(filter-out kit_chain,$(notdir $(wildcard macros/*_chain)))
STA_RUNS    := tt_025C_1v80:views/voltdom__tt_025C_1v80.lib:$(B)/energy/quick/tt/results_quick.txt \
               ss_100C_1v60:views/voltdom__ss_100C_1v60.lib:$(B)/energy/quick/ss/results_quick.txt
$(R)/sta-%.res: bench/liberty/sta_chain.py bench/liberty/verify.py tests/liberty_halve.py scripts/spice2v.py $(LIB_VIEWS) \
                macros/$$*/voltdom__$$*.spice $(B)/macros/voltdom__$$*.pex.spice $(LIB_NETS) \
                $(B)/energy/quick/tt/results_quick.txt $(B)/energy/quick/ss/results_quick.txt
	@mkdir -p $(R) $(B)/log; python3 bench/liberty/sta_chain.py $* $(B) $(STA_RUNS) >$@.tmp 2>$(B)/log/sta-$*.log || \
	  echo "FAIL sta-$* bench/liberty/sta_chain.py error ($(B)/log/sta-$*.log)" >>$@.tmp; mv $@.tmp $@
EXTRA_RES += $(foreach c,$(STA_CHAINS),$(R)/sta-$(c).res)
EXTRA_RES += $(R)/liberty-views.res $(R)/liberty-arcs.res $(R)/liberty-sta.res $(R)/liberty-damage.res
EXTRA_RES += $(R)/liberty-leak.res $(R)/liberty-op.res
