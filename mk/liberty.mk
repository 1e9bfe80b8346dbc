# Liberty views (issue 5): bench/liberty/char.py characterizes every library cell (FOLDERS, not variants) on
# its extracted netlist at three corners; `make liberty` writes $(B)/liberty/voltdom__<corner>.lib,
# `make liberty-update` copies them to views/. Checks in `make test` (docs/liberty.md):
#   liberty-views.res   committed views/*.lib equal the regenerated ones
#   liberty-arcs.res    one arc per cell re-simulated from scratch (bench/liberty/verify.py) within 10 %
#   liberty-sta.res     OpenSTA reads every view without error or warning (and rejects tests/cases/liberty_sta_bad.lib)
#   liberty-damage.res  copies of a view with one delay halved (tests/cases/liberty_damage.txt) fail the arc check
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LIB_GEN     := $(foreach c,$(LIB_CORNERS),$(B)/liberty/voltdom__$(c).lib)
LIB_VIEWS   := $(foreach c,$(LIB_CORNERS),views/voltdom__$(c).lib)
LIB_NETS    := $(foreach c,$(FOLDERS),$(B)/spice/$(c).pex.spice)
LIB_DEPS    := bench/liberty/char.py $(LIB_NETS) $(foreach c,$(FOLDERS),$(B)/lef/$(c).lef cells/$(c)/$(c).v)

.PHONY: liberty liberty-update
$(B)/liberty/voltdom__%.lib: $(LIB_DEPS) | $(STAMP)
	@mkdir -p $(B)/liberty $(B)/log
	@python3 bench/liberty/char.py $* $(B) $@.tmp $(FOLDERS) >$(B)/log/liberty-$*.log 2>&1 || { tail -5 $(B)/log/liberty-$*.log; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@; echo "characterized $*"
liberty: $(LIB_GEN)
liberty-update: $(LIB_GEN)
	cp $(LIB_GEN) views/

$(R)/liberty-views.res: $(LIB_GEN) $(LIB_VIEWS)
	@mkdir -p $(R); for c in $(LIB_CORNERS); do g=$(B)/liberty/voltdom__$$c.lib; v=views/voltdom__$$c.lib; \
	  if cmp -s $$g $$v; then echo "PASS liberty-view-$$c $$v equals the regenerated $$g"; \
	  else echo "FAIL liberty-view-$$c $$v differs from the regenerated $$g ($$(diff $$g $$v 2>&1 | grep -c '^[<>]') lines; make liberty-update)"; fi; done >$@
$(R)/liberty-arcs.res: bench/liberty/verify.py $(LIB_VIEWS) $(LIB_NETS)
	@mkdir -p $(R); rm -f $@.tmp; for c in $(LIB_CORNERS); do \
	  python3 bench/liberty/verify.py views/voltdom__$$c.lib $(B) $(B)/liberty/arcs-$$c.res >/dev/null 2>&1 || \
	    echo "FAIL liberty-arc-$$c verify.py did not run ($(B)/liberty/verify-$$c)" >$(B)/liberty/arcs-$$c.res; \
	  cat $(B)/liberty/arcs-$$c.res >>$@.tmp; done; mv $@.tmp $@
$(R)/liberty-sta.res: bench/liberty/sta_check.sh $(LIB_VIEWS) tests/cases/liberty_sta_bad.lib
	@mkdir -p $(R) $(B)/liberty; bench/liberty/sta_check.sh $(B)/liberty $(LIB_VIEWS) >$@ 2>/dev/null; \
	 if bench/liberty/sta_check.sh $(B)/liberty tests/cases/liberty_sta_bad.lib 2>/dev/null | grep -q ^FAIL; \
	 then echo "PASS damage-liberty-sta OpenSTA check rejects tests/cases/liberty_sta_bad.lib"; \
	 else echo "FAIL damage-liberty-sta OpenSTA check accepted tests/cases/liberty_sta_bad.lib"; fi >>$@
$(R)/liberty-damage.res: tests/liberty_damage.sh tests/liberty_halve.py tests/cases/liberty_damage.txt bench/liberty/verify.py $(LIB_VIEWS) $(LIB_NETS)
	@mkdir -p $(R); tests/liberty_damage.sh $(B) views/voltdom__tt_025C_1v80.lib >$@ 2>$(B)/liberty/damage.log || \
	  echo "FAIL damage-liberty script error ($(B)/liberty/damage.log)" >>$@

EXTRA_RES += $(R)/liberty-views.res $(R)/liberty-arcs.res $(R)/liberty-sta.res $(R)/liberty-damage.res
