# Energy bench (issue 4; bench/energy, bench/droop, docs/energy.md).
#   make measure [XC_KEEPER_W=0.5] [PERIOD=5e-9] [SS_PERIOD=1e-8] [CORNERS="tt ss"] [NCYC=18] [TSTEP=25p] [FMAX=1]
#     rebuilds what changed (cells -> macros -> bench) and prints the table; writes energy.{md,csv,png} to $(B)/reports/
#     (`make reports-update` copies them to reports/).
#   make test adds $(R)/energy-quick.res (tt, 8 cycles, random data: every chain captures the right words and each
#     damaged copy fails) and, once mk/macros.mk builds the XC macro, $(R)/droop.res.
# Size knobs (names of tech/domino.tcl's dict, upper case, checked by scripts/check_knobs.tcl before anything is
# built): they are exported as VD_<NAME> to every recipe. Each family of dynamic cells (xc, sr) has a stamp file
# holding the values of the knobs it reads (domino_range in tech/domino.tcl), made a prerequisite of its cells,
# so a changed XC keeper rebuilds the XC cells and their macro, not the SR ones.
ENERGY_KNOBS := $(shell tclsh scripts/check_knobs.tcl --knobs all)
ENERGY_SET   := $(strip $(foreach k,$(ENERGY_KNOBS),$(if $($(k)),VD_$(k)=$($(k)))))
$(foreach k,$(ENERGY_KNOBS),$(if $($(k)),$(eval export VD_$(k) := $($(k)))))
ENERGY_STAMP := $(B)/energy-knobs.stamp
ENERGY_BENCHSTAMP := $(B)/energy-bench.stamp
ENERGY_KTEXT := $(if $(ENERGY_SET),$(ENERGY_SET),defaults)
ENERGY_BTEXT := PERIOD=$(or $(PERIOD),5e-9) SS_PERIOD=$(SS_PERIOD) NCYC=$(or $(NCYC),18) TSTEP=$(or $(TSTEP),25p) CORNERS=$(or $(CORNERS),tt ss) FMAX=$(or $(FMAX),1)
# a stamp is rewritten only when its content changes (make compares times); a first stamp with the default
# sizes gets an old time: creating it must not rebuild cells built before
knob_stamp = mkdir -p $(B); [ -f $(1) ] || { echo defaults >$(1); touch -d @0 $(1); }; \
             [ "$$(cat $(1) 2>/dev/null)" = "$(2)" ] || echo "$(2)" >$(1);
$(shell $(call knob_stamp,$(ENERGY_STAMP),$(ENERGY_KTEXT)) $(call knob_stamp,$(ENERGY_BENCHSTAMP),$(ENERGY_BTEXT)))
define family_stamp
KNOBS_$(1) := $$(shell tclsh scripts/check_knobs.tcl --knobs $(1))
KTEXT_$(1) := $$(or $$(strip $$(foreach k,$$(KNOBS_$(1)),$$(if $$($$(k)),$$(k)=$$($$(k))))),defaults)
$$(shell $$(call knob_stamp,$(B)/knobs-$(1).stamp,$$(KTEXT_$(1))))
$$(foreach c,$$(filter voltdom__$(1)%,$$(CELLS)),$(B)/mag/$$(c).mag): $(B)/knobs-$(1).stamp
endef
$(foreach f,xc sr,$(eval $(call family_stamp,$(f))))

# the macros: built by mk/macros.mk's rule $(B)/macros/%.pex.spice when that fragment exists (for every chain
# folder present); otherwise the bench uses whatever $(B)/macros/*.pex.spice exist and the cell-level fallback
ENERGY_STYLES := xc sr kit
ENERGY_MACROS := $(if $(wildcard mk/macros.mk),$(foreach s,$(ENERGY_STYLES),$(if $(wildcard macros/$(s)_chain/macro.tcl),$(B)/macros/voltdom__$(s)_chain.pex.spice)))
ENERGY_CELLS  := $(foreach c,dfn_1 xcnand4_1 xcnor4_1 srand4_1 sror4_1,$(B)/spice/voltdom__$(c).pex.spice)
ENERGY_MACRO_RES := $(patsubst $(B)/macros/voltdom__%.pex.spice,$(R)/macro-%.res,$(ENERGY_MACROS))
# a macro whose build or check failed keeps its old .pex.spice: the bench must not measure that stale netlist
ENERGY_GUARD  = for r in $(ENERGY_MACRO_RES); do if grep -q '^FAIL' $$r; then echo "FAIL energy-macro $$(basename $$r .res) failed its build/check, not measured: $$(grep -m1 '^FAIL' $$r | cut -c1-160)"; fi; done
ENERGY_SRC    := bench/energy/run.sh bench/energy/energy_bench.tcl bench/energy/report.tcl bench/domino/netlist.tcl
ENERGY_DEPS   := $(ENERGY_SRC) $(ENERGY_CELLS) $(ENERGY_MACROS) $(ENERGY_STAMP) $(ENERGY_BENCHSTAMP)

.PHONY: measure droop
# the full bench runs its sessions itself: at most as many at once as make's -j (1 without -j, 8 with a bare -j)
ENERGY_JOBS = $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),$(if $(filter j -j,$(MAKEFLAGS)),8,1))
$(B)/energy/energy.md $(B)/energy/energy.csv $(B)/energy/energy.svg &: $(ENERGY_DEPS) bench/energy/plot.py | $(STAMP)
	@mkdir -p $(B)/log
	@echo "energy bench: $(ENERGY_BTEXT) $(ENERGY_SET)"
	@bad=$$($(ENERGY_GUARD)); if [ -n "$$bad" ]; then echo "$$bad"; exit 1; fi
	@BUILD=$(B) $(if $(PERIOD),PERIOD=$(PERIOD)) $(if $(SS_PERIOD),SS_PERIOD=$(SS_PERIOD)) $(if $(NCYC),NCYC=$(NCYC)) $(if $(TSTEP),TSTEP=$(TSTEP)) \
	  $(if $(CORNERS),CORNERS="$(CORNERS)") $(if $(FMAX),FMAX=$(FMAX)) PLOT=$(B)/energy/energy.svg JOBS=$(ENERGY_JOBS) \
	  bench/energy/run.sh 2>$(B)/log/energy.log || { echo "energy bench reported failures ($(B)/energy/energy.res, $(B)/log/energy.log)"; grep ^FAIL $(B)/energy/energy.res; }
	@test -s $(B)/energy/energy.md && touch $(B)/energy/energy.md $(B)/energy/energy.csv $(B)/energy/energy.svg
measure: $(B)/energy/energy.md
	@mkdir -p $(B)/reports; cp $(B)/energy/energy.md $(B)/energy/energy.csv $(B)/reports/; cp $(B)/energy/energy.svg $(B)/reports/ 2>/dev/null || true
	@sed -n '/^## /,/^Capture checks/p' $(B)/reports/energy.md | grep -v '^Capture checks'

# make test: the short run (tt, 8 cycles, random data, the three chains and their damaged copies; ss, the three
# chains): each corner's session a target of its own (make's -j decides), then the report
ENERGY_QUICK := $(foreach c,tt ss,$(B)/energy/quick/$(c)/results_quick.txt)
TEST_RERUN += $(ENERGY_QUICK)
$(B)/energy/quick/%/results_quick.txt: $(ENERGY_SRC) $(ENERGY_CELLS) $(ENERGY_MACROS)
	@mkdir -p $(B)/log
	@bad=$$($(ENERGY_GUARD)); if [ -n "$$bad" ]; then echo "energy quick $* not run: $$bad"; exit 0; fi; \
	 BUILD=$(B) QUICK=1 bench/energy/run.sh session $* 2>$(B)/log/energy-quick-$*.log
$(R)/energy-quick.res: $(ENERGY_SRC) $(ENERGY_CELLS) $(ENERGY_MACROS) $(ENERGY_QUICK)
	@mkdir -p $(R) $(B)/log
	@bad=$$($(ENERGY_GUARD)); if [ -n "$$bad" ]; then echo "$$bad" >$@; exit 0; fi; \
	 BUILD=$(B) QUICK=1 bench/energy/run.sh assemble >$(B)/log/energy-quick.log 2>&1; \
	 if [ -s $(B)/energy/quick/energy.res ]; then cp $(B)/energy/quick/energy.res $@; \
	 else echo "FAIL energy-quick the bench did not run ($(B)/log/energy-quick.log)" >$@; fi

# decap droop of the XC macro (needs the macro: only when mk/macros.mk builds it)
DROOP_RS ?= 10
DROOP_LIMIT ?= 0.05
DROOP_MACRO := $(B)/macros/voltdom__xc_chain.pex.spice
$(R)/droop.res: bench/droop/droop.tcl bench/domino/netlist.tcl $(DROOP_MACRO)
	@mkdir -p $(R) $(B)/log
	@t=$$(date +%s); rm -f $(B)/droop/droop.res; tclsh bench/droop/droop.tcl $(DROOP_MACRO) $(B)/droop $(DROOP_RS) $(DROOP_LIMIT) 4 5e-9 >$(B)/log/droop.log 2>&1; \
	 if [ -s $(B)/droop/droop.res ]; then cp $(B)/droop/droop.res $@; else echo "FAIL droop the bench did not run ($(B)/log/droop.log)" >$@; fi; \
	 scripts/progress.sh droop 1 $$t droop xc_chain
droop: $(R)/droop.res
	@cat $(B)/droop/droop.md $<
# (droop first: the longest session, so make starts it before the two short ones)
ifneq ($(wildcard mk/macros.mk),)
EXTRA_RES += $(R)/droop.res
endif
EXTRA_RES += $(R)/energy-quick.res
