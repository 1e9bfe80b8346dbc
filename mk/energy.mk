# Energy bench (issue 4; bench/energy, bench/droop, docs/energy.md).
#   make measure [XC_KEEPER_W=0.5] [PERIOD=5e-9] [SS_PERIOD=1e-8] [CORNERS="tt ss"] [NCYC=18] [TSTEP=100p] [FMAX=1]
#     rebuilds what changed (cells -> macros -> bench) and prints the table; writes energy.{md,csv,svg} to $(B)/reports/
#     (`make reports-update` copies them to reports/).
#   make measure-accuracy: every session again at careful settings; each figure within 1 % (docs/energy.md).
#   make test adds $(R)/energy-quick.res (tt, 8 cycles, random data: every chain captures the right words and each
#     damaged copy fails), $(R)/energy-accuracy.res (the cheap accuracy check) and, once mk/macros.mk builds the XC
#     macro, $(R)/droop.res.
# Size knobs (names of tech/domino.tcl's dict, upper case, checked by scripts/check_knobs.tcl before anything is
# built): they are exported as VD_<NAME> to every recipe. Each family of dynamic cells (xc, sr) has a stamp file
# holding the values of the knobs it reads (domino_range in tech/domino.tcl), made a prerequisite of its cells,
# so a changed XC keeper rebuilds the XC cells and their macro, not the SR ones.
# DRIVE (mk/macros.mk): a drive whose dynamic cells are not in the library stops make here, before any stamp is written
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
DRIVE_MISSING := $(filter-out $(CELLS),$(foreach c,voltdom__xcnand4 voltdom__xcnor4 voltdom__srand4 voltdom__sror4,$(c)_$(or $(DRIVE),1)))
$(if $(DRIVE_MISSING),$(error voltdom: DRIVE=$(DRIVE): the library has no $(DRIVE_MISSING) (dynamic cells present: $(filter voltdom__xcnand4_% voltdom__xcnor4_% voltdom__srand4_% voltdom__sror4_%,$(CELLS)))))
endif
ENERGY_FAMILIES := xc sr
$(foreach f,$(ENERGY_FAMILIES),$(eval KNOBS_$(f) := $$(shell tclsh scripts/check_knobs.tcl --knobs $(f))))
ENERGY_KNOBS := $(sort $(foreach f,$(ENERGY_FAMILIES),$(KNOBS_$(f))))
ENERGY_SET   := $(strip $(foreach k,$(ENERGY_KNOBS),$(if $($(k)),VD_$(k)=$($(k)))))
$(foreach k,$(ENERGY_KNOBS),$(if $($(k)),$(eval export VD_$(k) := $($(k)))))
ENERGY_BENCHSTAMP := $(B)/energy-bench.stamp
ENERGY_BTEXT := PERIOD=$(or $(PERIOD),5e-9) SS_PERIOD=$(SS_PERIOD) NCYC=$(or $(NCYC),18) TSTEP=$(or $(TSTEP),100p) CORNERS=$(or $(CORNERS),tt ss) FMAX=$(or $(FMAX),1) DUTY=$(or $(DUTY),0.5) CLOCK=$(or $(CLOCK),common) DRIVE=$(or $(DRIVE),1)
# a stamp is rewritten only when its content changes (make compares times); a first stamp with the default
# sizes gets an old time: creating it must not rebuild cells built before
knob_stamp = mkdir -p $(B); [ -f $(1) ] || { echo defaults >$(1); touch -d @0 $(1); }; \
             [ "$$(cat $(1) 2>/dev/null)" = "$(2)" ] || echo "$(2)" >$(1);
$(shell $(call knob_stamp,$(ENERGY_BENCHSTAMP),$(ENERGY_BTEXT)))
define family_stamp
KTEXT_$(1) := $$(or $$(strip $$(foreach k,$$(KNOBS_$(1)),$$(if $$($$(k)),$$(k)=$$($$(k))))),defaults)
$$(shell $$(call knob_stamp,$(B)/knobs-$(1).stamp,$$(KTEXT_$(1))))
$$(foreach c,$$(filter voltdom__$(1)%,$$(CELLS)),$(B)/mag/$$(c).mag): $(B)/knobs-$(1).stamp
endef
$(foreach f,$(ENERGY_FAMILIES),$(eval $(call family_stamp,$(f))))

# the macros: built by mk/macros.mk's rule $(B)/macros/%.pex.spice when that fragment exists (for every chain
# folder present); otherwise the bench uses whatever $(B)/macros/*.pex.spice exist and the cell-level fallback
ENERGY_STYLES := xc sr kit
# CLOCK=delayed: the domino chains' delayed-clock macros (macros/<style>_chain_dly); the kit chain is static, one clock
ENERGY_CLOCK  := $(or $(CLOCK),common)
energy_macro   = $(1)_chain$(if $(and $(filter delayed,$(ENERGY_CLOCK)),$(filter-out kit,$(1))),_dly)
ENERGY_MACROS := $(if $(wildcard mk/macros.mk),$(foreach s,$(ENERGY_STYLES),$(if $(wildcard macros/$(call energy_macro,$(s))/macro.tcl),$(B)/macros/voltdom__$(call energy_macro,$(s)).pex.spice)))
ENERGY_CELLS  := $(foreach c,dfn_1 xcnand4_1 xcnor4_1 srand4_1 sror4_1,$(B)/spice/voltdom__$(c).pex.spice)
ENERGY_MACRO_RES := $(patsubst $(B)/macros/voltdom__%.pex.spice,$(R)/macro-%.res,$(ENERGY_MACROS))
# a macro whose build or check failed keeps its old .pex.spice: the bench must not measure that stale netlist
ENERGY_GUARD  = for r in $(ENERGY_MACRO_RES); do if grep -q '^FAIL' $$r 2>/dev/null; then echo "FAIL energy-macro $$(basename $$r .res) failed its build/check, not measured: $$(grep -m1 '^FAIL' $$r | cut -c1-160)"; fi; done
ENERGY_SRC    := bench/energy/run.sh bench/energy/energy_bench.tcl bench/energy/report.tcl bench/domino/netlist.tcl
# what a session's numbers depend on (not the report: a changed table layout re-runs no simulation)
ENERGY_SESS_SRC := bench/energy/run.sh bench/energy/energy_bench.tcl bench/domino/netlist.tcl

# ngspice settings of make measure and energy-quick (docs/energy.md, "Simulator settings": chosen for speed and
# checked against a careful run by `make measure-accuracy`, cheaply by accuracy-quick.res in make test)
# TSTEP is ngspice's step and its largest internal step; TRTOL=1 (default 7) makes its truncation-error control 7 times
# stricter (small steps on the clock and data edges, long ones between), RELTOL=3e-4 (default 1e-3) its Newton
# tolerance, which the integrated supply charge and the leakage need. Measured on 2026-12-16 (docs/energy.md): with
# these, 100p and 50p both keep every figure of both corners within 0.7 % of the 5 ps run (100p takes 25 % less CPU);
# 50p with the defaults was 2 % off on the kit chain's energy, with TRTOL=1 alone 1.6 % off on the leakage; KLU, gear,
# a looser reltol or trtol were no faster or not within 1 %.
ENERGY_FAST  := TSTEP=$(or $(TSTEP),100p) SPICE_TRTOL=1 SPICE_RELTOL=3e-4
# the careful run: small step, every ngspice setting at its default (Sparse solver, trap, reltol 1e-3, trtol 7)
ENERGY_CAREFUL := TSTEP=5p SPICE_TRTOL= SPICE_RELTOL=
# the deliberately coarse run that the accuracy check must catch (make test shows the check can fail)
ENERGY_COARSE  := TSTEP=200p SPICE_TRTOL= SPICE_RELTOL=

.PHONY: measure measure-accuracy droop
# One session per chain, corner and pattern (each a make target, under make's -j): $(B)/energy/s/<corner>/results_<name>.txt
# (names from `run.sh name`: <style>-random, <style>-idle, <style>-worst-fmax<0|1>; the fmax search runs in the worst
# pattern's session), and the damaged copies at tt. A session depends only on its own chain's netlists and the bench
# settings, so a changed XC keeper re-runs the xc sessions only. An energy-only request (FMAX=0) takes an up-to-date
# worst session with fmax instead of running one.
ENERGY_CORNERS := $(or $(CORNERS),tt ss)
ENERGY_FMAX    := $(or $(FMAX),1)
ENERGY_SESS_STAMP := $(B)/energy-session.stamp
ENERGY_STEXT := PERIOD=$(or $(PERIOD),5e-9) SS_PERIOD=$(SS_PERIOD) NCYC=$(or $(NCYC),18) $(ENERGY_FAST) FMAX_PMIN=$(FMAX_PMIN) FMAX_STEPS=$(FMAX_STEPS) DUTY=$(or $(DUTY),0.5)
$(shell $(call knob_stamp,$(ENERGY_SESS_STAMP),$(ENERGY_STEXT)))
# the clock scheme changes the domino chains' sessions only (their macros), not the kit chain's
ENERGY_CLOCK_STAMP := $(B)/energy-clock.stamp
$(shell $(call knob_stamp,$(ENERGY_CLOCK_STAMP),$(if $(filter delayed,$(ENERGY_CLOCK)),CLOCK=delayed,defaults)))
# the careful sessions (make measure-accuracy) depend on the same settings but not on the fast ones
ENERGY_CAREFUL_STAMP := $(B)/energy-careful.stamp
$(shell $(call knob_stamp,$(ENERGY_CAREFUL_STAMP),$(filter-out $(ENERGY_FAST),$(ENERGY_STEXT))))
energy_chain_deps = $(filter %/voltdom__$(call energy_macro,$(1)).pex.spice,$(ENERGY_MACROS)) $(if $(filter-out kit,$(1)),$(ENERGY_CLOCK_STAMP)) \
                    $(if $(filter kit,$(1)),,$(filter %dfn_1.pex.spice $(if $(filter xc,$(1)),%xcnand4_1.pex.spice %xcnor4_1.pex.spice,%srand4_1.pex.spice %sror4_1.pex.spice),$(ENERGY_CELLS)))
energy_name = $(if $(filter worst,$(2)),$(1)-worst-fmax$(3),$(1)-$(2))
# (make -j starts them in this order: the longest first, so the two cores finish together: every worst session
# (with fmax), ss before tt, then random and idle, the short damaged copies last)
ENERGY_SESSIONS := $(foreach p,worst random idle,$(foreach c,$(filter ss,$(ENERGY_CORNERS)) $(filter-out ss,$(ENERGY_CORNERS)),$(foreach s,$(ENERGY_STYLES),$(B)/energy/s/$(c)/results_$(call energy_name,$(s),$(p),$(ENERGY_FMAX)).txt))) \
                   $(foreach s,$(ENERGY_STYLES),$(B)/energy/s/tt/results_$(s)bad-random.txt)
ENERGY_ENV = BUILD=$(B) DUTY=$(or $(DUTY),0.5) CLOCK=$(ENERGY_CLOCK) $(if $(PERIOD),PERIOD=$(PERIOD)) $(if $(SS_PERIOD),SS_PERIOD=$(SS_PERIOD)) $(if $(NCYC),NCYC=$(NCYC)) \
             $(if $(FMAX_PMIN),FMAX_PMIN=$(FMAX_PMIN)) $(if $(FMAX_STEPS),FMAX_STEPS=$(FMAX_STEPS)) $(ENERGY_FAST)
# energy_session corner style pattern fmax
define energy_session
$(B)/energy/s/$(1)/results_$(call energy_name,$(2),$(3),$(4)).txt: $(ENERGY_SESS_SRC) $(ENERGY_SESS_STAMP) $(call energy_chain_deps,$(patsubst %bad,%,$(2))) | $(STAMP)
	@mkdir -p $(B)/log; bad=$$$$($$(ENERGY_GUARD)); if [ -n "$$$$bad" ]; then echo "$$$$bad"; exit 1; fi; t=$$$$(date +%s); f=$(B)/energy/s/$(1)/results_$(2)-worst-fmax1.txt; \
	 if [ $(3)$(4) = worst0 ] && [ -s $$$$f ] && [ -z "$$$$(for p in $$^; do [ $$$$p -nt $$$$f ] && echo $$$$p; done)" ]; then \
	   cp $$$$f $$@; how="(taken from the up-to-date session with fmax)"; \
	 else $(ENERGY_ENV) bench/energy/run.sh session $(1) $(2) $(3) $(4) 2>>$(B)/log/energy.log; how="($$$$(sed -n 's/^session .*: //p' $(B)/energy/s/$(1)/bench_$(call energy_name,$(2),$(3),$(4)).log))"; fi; \
	 if [ -s $$@ ]; then st=$$$$(awk '{print $$$$4}' $$@ | sort -u | tr '\n' ' '); else st="failed ($(B)/energy/s/$(1)/ngspice_$(call energy_name,$(2),$(3),$(4)).log)"; fi; \
	 case $(2) in *bad) st="capture $$$$st(a damaged copy: must FAIL)" ;; *) st="capture $$$$st" ;; esac; \
	 scripts/progress.sh energy $(words $(ENERGY_SESSIONS)) $$$$t energy $(1) $(2) $(3)$(if $(filter worst1,$(3)$(4)), with fmax) $$$$st $$$$how;
endef
$(foreach c,tt ss,$(foreach s,$(ENERGY_STYLES),$(foreach p,random idle,$(eval $(call energy_session,$(c),$(s),$(p),0))) \
  $(foreach f,0 1,$(eval $(call energy_session,$(c),$(s),worst,$(f))))))
$(foreach s,$(ENERGY_STYLES),$(eval $(call energy_session,tt,$(s)bad,random,0)))
$(B)/energy/energy.md $(B)/energy/energy.csv $(B)/energy/energy.svg &: $(ENERGY_SESSIONS) bench/energy/report.tcl bench/energy/plot.py $(ENERGY_BENCHSTAMP) | $(STAMP)
	@mkdir -p $(B)/log
	@bad=$$($(ENERGY_GUARD)); if [ -n "$$bad" ]; then echo "$$bad"; exit 1; fi
	@echo "energy report: $(ENERGY_BTEXT) $(ENERGY_SET)"
	@$(ENERGY_ENV) CORNERS="$(ENERGY_CORNERS)" FMAX=$(ENERGY_FMAX) PLOT=$(B)/energy/energy.svg \
	  bench/energy/run.sh report 2>>$(B)/log/energy.log || { echo "energy bench reported failures ($(B)/energy/energy.res, $(B)/log/energy.log)"; grep ^FAIL $(B)/energy/energy.res; }
	@test -s $(B)/energy/energy.md && touch $(B)/energy/energy.md $(B)/energy/energy.csv $(B)/energy/energy.svg
measure: $(B)/energy/energy.md
	@mkdir -p $(B)/reports; cp $(B)/energy/energy.md $(B)/energy/energy.csv $(B)/reports/; cp $(B)/energy/energy.svg $(B)/reports/ 2>/dev/null || true
	@{ echo; echo "## Clock and dynamic-node capacitance per stage (extraction)"; echo; \
	   echo "Parasitic capacitance of each net in the macros' extraction (bench/energy/netcaps.py; device gate and junction capacitance are in the models). Clock nets: CLK and, delayed, CK1..CK5 (driven by the delay cells from the chain supply)."; echo; \
	   python3 bench/energy/netcaps.py $(B) $(patsubst $(B)/macros/voltdom__%.pex.spice,%,$(wildcard $(B)/macros/voltdom__*_chain*.pex.spice)); } >>$(B)/reports/energy.md
	@if [ -s $(B)/reports/sweep.md ]; then echo >>$(B)/reports/energy.md; cat $(B)/reports/sweep.md >>$(B)/reports/energy.md; fi
	@sed -n '/^## /,/^Capture checks/p' $(B)/reports/energy.md | grep -v '^Capture checks'

# make measure-accuracy [CORNERS=..]: the careful run of every chain and pattern (TSTEP=5p, ngspice defaults; about
# 4 min CPU for the xc chain at tt) against the sessions of make measure with fmax; every figure within 1 %
# (bench/energy/accuracy.tcl). Writes $(B)/energy/accuracy/accuracy.{res,md}. `make measure-accuracy TSTEP=200p` fails.
ACC_DIR := $(B)/energy/careful
ACC_NAMES := $(foreach s,$(ENERGY_STYLES),$(call energy_name,$(s),worst,1) $(s)-random $(s)-idle)
ACC_CAREFUL := $(foreach c,$(ENERGY_CORNERS),$(foreach n,$(ACC_NAMES),$(ACC_DIR)/s/$(c)/results_$(n).txt))
ACC_FAST    := $(foreach c,$(ENERGY_CORNERS),$(foreach n,$(ACC_NAMES),$(B)/energy/s/$(c)/results_$(n).txt))
define energy_careful
$(ACC_DIR)/s/$(1)/results_$(call energy_name,$(2),$(3),1).txt: $(ENERGY_SESS_SRC) $(ENERGY_CAREFUL_STAMP) $(call energy_chain_deps,$(2)) | $(STAMP)
	@mkdir -p $(B)/log; t=$$$$(date +%s); $(ENERGY_ENV) $(ENERGY_CAREFUL) ENERGY_OUT=$(ACC_DIR) bench/energy/run.sh session $(1) $(2) $(3) 1 2>>$(B)/log/energy.log; \
	 scripts/progress.sh accuracy $(words $(ACC_CAREFUL)) $$$$t careful $(1) $(2) $(3) "$$$$(sed -n 's/^session .*: //p' $(ACC_DIR)/s/$(1)/bench_$(call energy_name,$(2),$(3),1).log)"
endef
$(foreach c,tt ss,$(foreach s,$(ENERGY_STYLES),$(foreach p,worst random idle,$(eval $(call energy_careful,$(c),$(s),$(p))))))
.PHONY: measure-accuracy
measure-accuracy: $(ACC_FAST) $(ACC_CAREFUL) bench/energy/accuracy.tcl
	@rm -rf $(B)/energy/accuracy; for f in $(ACC_FAST); do c=$$(basename $$(dirname $$f)); mkdir -p $(B)/energy/accuracy/fast/$$c; cp $$f $(B)/energy/accuracy/fast/$$c/; done
	@tclsh bench/energy/accuracy.tcl $(ACC_DIR)/s $(B)/energy/accuracy/fast 1 "energy-accuracy $(ENERGY_FAST) against $(ENERGY_CAREFUL), corners $(ENERGY_CORNERS)" \
	  $(B)/energy/accuracy/accuracy.res $(B)/energy/accuracy/accuracy.md; cat $(B)/energy/accuracy/accuracy.md $(B)/energy/accuracy/accuracy.res

# make test's cheap form ($(R)/energy-accuracy.res): the XC chain (the largest netlist) at tt, 8 cycles of random data,
# no fmax, at the fast, careful and coarse settings (three sessions, make's -j); the fast run must be within 1 % of
# the careful one and the coarse run must not be (the check can fail)
ACCQ := $(B)/energy/accq
ACCQ_RUNS := fast careful coarse
ACCQ_SETS_fast := $(ENERGY_FAST)
ACCQ_SETS_careful := $(ENERGY_CAREFUL)
ACCQ_SETS_coarse := $(ENERGY_COARSE)
ACCQ_RES := $(foreach r,$(ACCQ_RUNS),$(ACCQ)/$(r)/s/tt/results_xc-random.txt)
TEST_RERUN += $(ACCQ_RES)
$(ACCQ)/%/s/tt/results_xc-random.txt: $(ENERGY_SESS_SRC) $(call energy_chain_deps,xc)
	@mkdir -p $(B)/log; t=$$(date +%s); bad=$$($(ENERGY_GUARD)); if [ -n "$$bad" ]; then echo "accuracy $* not run: $$bad"; exit 0; fi; \
	 BUILD=$(B) NCYC=8 $(ACCQ_SETS_$*) ENERGY_OUT=$(ACCQ)/$* bench/energy/run.sh session tt xc random 0 2>>$(B)/log/energy-accq.log; \
	 scripts/progress.sh accuracy 3 $$t accuracy-quick $* "$(ACCQ_SETS_$*)"
$(R)/energy-accuracy.res: $(ACCQ_RES) bench/energy/accuracy.tcl
	@mkdir -p $(R); bad=$$($(ENERGY_GUARD)); if [ -n "$$bad" ]; then echo "$$bad" >$@; exit 0; fi; \
	 tclsh bench/energy/accuracy.tcl $(ACCQ)/careful/s $(ACCQ)/fast/s 1 "energy-accuracy-quick $(ENERGY_FAST) against $(ENERGY_CAREFUL), xc tt 8 cycles" $(ACCQ)/fast.res $(ACCQ)/fast.md; \
	 tclsh bench/energy/accuracy.tcl $(ACCQ)/careful/s $(ACCQ)/coarse/s 1 coarse $(ACCQ)/coarse.res $(ACCQ)/coarse.md; \
	 { cat $(ACCQ)/fast.res; if grep -q ^FAIL $(ACCQ)/coarse.res; then echo "PASS energy-accuracy-bites the coarse run ($(ENERGY_COARSE)) is caught: $$(cut -d' ' -f3- $(ACCQ)/coarse.res)"; \
	   else echo "FAIL energy-accuracy-bites the coarse run ($(ENERGY_COARSE)) passed the comparison: $$(cut -d' ' -f3- $(ACCQ)/coarse.res)"; fi; } >$@
EXTRA_RES += $(R)/energy-accuracy.res

# make test: the short run (tt, 8 cycles, random data, the three chains and their damaged copies; ss, the three
# chains): each corner's session a target of its own (make's -j decides), then the report
ENERGY_QUICK := $(foreach c,tt ss,$(B)/energy/quick/$(c)/results_quick.txt)
TEST_RERUN += $(ENERGY_QUICK)
$(B)/energy/quick/%/results_quick.txt: $(ENERGY_SRC) $(ENERGY_CELLS) $(ENERGY_MACROS)
	@mkdir -p $(B)/log
	@bad=$$($(ENERGY_GUARD)); if [ -n "$$bad" ]; then echo "energy quick $* not run: $$bad"; exit 0; fi; \
	 BUILD=$(B) $(ENERGY_FAST) QUICK=1 bench/energy/run.sh session $* 2>$(B)/log/energy-quick-$*.log
$(R)/energy-quick.res: $(ENERGY_SRC) $(ENERGY_CELLS) $(ENERGY_MACROS) $(ENERGY_QUICK)
	@mkdir -p $(R) $(B)/log
	@bad=$$($(ENERGY_GUARD)); if [ -n "$$bad" ]; then echo "$$bad" >$@; exit 0; fi; \
	 BUILD=$(B) $(ENERGY_FAST) QUICK=1 bench/energy/run.sh assemble >$(B)/log/energy-quick.log 2>&1; \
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

# Hold checks of both clock schemes at ss and ff (bench/energy/hold.tcl, docs/clocking.md): the capture register's hold
# against its Liberty hold time, the launch register against stage 1's precharge, and in the delayed scheme each stage
# against the next stage's clock. One ngspice session per corner and scheme (make's -j), each at a period the scheme
# works at (common: twice the delayed scheme's), and one with the clock-delay cells made slow (HOLD_DAMAGE=slowdly),
# which must fail. $(R)/hold.res in make test; the margins table $(B)/energy/hold/hold.md.
HOLD_DIR := $(B)/energy/hold
HOLD_RUNS := ff-delayed ss-delayed ff-common ss-common ff-damage
HOLD_COND_ff := ff 1.95 -40 ff_n40C_1v95
HOLD_COND_ss := ss 1.60 100 ss_100C_1v60
HOLD_PER_ff-delayed := 1.5e-9
HOLD_PER_ff-damage  := 1.5e-9
HOLD_PER_ff-common  := 3e-9
HOLD_PER_ss-delayed := 4e-9
HOLD_PER_ss-common  := 8e-9
HOLD_MACROS_common  := $(B)/macros/voltdom__xc_chain.pex.spice $(B)/macros/voltdom__sr_chain.pex.spice
HOLD_MACROS_delayed := $(B)/macros/voltdom__xc_chain_dly.pex.spice $(B)/macros/voltdom__sr_chain_dly.pex.spice
HOLD_MACROS_damage  := $(B)/macros/voltdom__xc_chain_dly.pex.spice
hold_corner = $(firstword $(subst -, ,$(1)))
hold_kind   = $(word 2,$(subst -, ,$(1)))
$(HOLD_DIR)/%/hold.res: bench/energy/hold.tcl views/voltdom__ff_n40C_1v95.lib views/voltdom__ss_100C_1v60.lib $$(HOLD_MACROS_$$(call hold_kind,$$*)) | $(STAMP)
	@mkdir -p $(@D); t=$$(date +%s); rm -f $@; \
	 $(if $(filter damage,$(call hold_kind,$*)),HOLD_DAMAGE=slowdly) SPICE_TRTOL=1 tclsh bench/energy/hold.tcl $(HOLD_COND_$(call hold_corner,$*)) $(@D) $(HOLD_PER_$*) 0.5 \
	   $(HOLD_MACROS_$(call hold_kind,$*)) >$(@D)/hold.log 2>&1 && cp $(@D)/hold_$(call hold_corner,$*).res $@ || echo "FAIL hold-$* the bench did not run ($(@D)/hold.log)" >$@; \
	 scripts/progress.sh hold $(words $(HOLD_RUNS)) $$t hold $*
$(R)/hold.res: $(foreach r,$(HOLD_RUNS),$(HOLD_DIR)/$(r)/hold.res)
	@mkdir -p $(R); for r in $(filter-out ff-damage,$(HOLD_RUNS)); do cat $(HOLD_DIR)/$$r/hold.res; done >$@.tmp; \
	 if grep -q '^FAIL hold-ff-xc_chain_dly-stage.*slowdly' $(HOLD_DIR)/ff-damage/hold.res; then \
	   echo "PASS hold-bites clock-delay cells 4x slower fail the stage check: $$(grep -m1 '^FAIL hold-ff-xc_chain_dly-stage' $(HOLD_DIR)/ff-damage/hold.res | cut -c1-120)"; \
	 else echo "FAIL hold-bites clock-delay cells 4x slower passed the stage check"; fi >>$@.tmp; mv $@.tmp $@; \
	 for r in $(filter-out ff-damage,$(HOLD_RUNS)); do c=$${r%-*}; cat $(HOLD_DIR)/$$r/hold_$$c.md; done >$(HOLD_DIR)/hold.md
.PHONY: hold
hold: $(R)/hold.res
	@cat $(HOLD_DIR)/hold.md $<
EXTRA_RES += $(R)/hold.res

# make sweep (issue 11): energy per operation, delay, fmax and area of each style over drive, keeper width and length,
# duty and clock scheme, on the extracted macros, at tt and ss. Each size point (family, drive, keeper W/L) builds its
# cells and both chain macros (common, delayed; built and checked: DRC both decks, LVS) in a build folder of its own by a
# sub-make, $(B)/sweep/b/<point>; each sweep point is then one ngspice session (bench/energy/sweep.sh: 8 cycles of
# random data, then the toggling word with a 7-step fmax bisection), a make target under make's -j. Plus the kit chain
# and the registers alone (reg_pair) per corner and duty. bench/energy/sweep_report.py writes $(B)/reports/sweep.csv,
# sweep.md (Table I layout, also appended to $(B)/reports/energy.md) and sweep.svg.
# Grids (make sweep SWEEP_DUTY="0.4 0.5" ...; keeper points W/L in um):
SWEEP_DRIVES    ?= $(foreach d,1 2 4,$(if $(filter voltdom__xcnand4_$(d) voltdom__srand4_$(d),$(CELLS)),$(d)))
SWEEP_XC_KEEPER ?= 0.42/0.15 0.66/0.15 0.42/0.3
SWEEP_SR_KEEPER ?= 0.42/0.6 0.42/0.4
SWEEP_DUTY      ?= 0.4 0.5
SWEEP_CLOCKS    ?= common delayed
SWEEP_CORNERS   ?= tt ss
SW := $(B)/sweep
SWEEP_SETS := NCYC=8 FMAX_STEPS=7 $(ENERGY_FAST)
sw_bname = $(1)-d$(2)-kw$(word 1,$(subst /, ,$(3)))-kl$(word 2,$(subst /, ,$(3)))
sw_fam   = $(if $(filter xc,$(1)),XC,SR)
SWEEP_BUILDS :=
SWEEP_POINTS :=
# one size point: its cells and both chain macros, by a sub-make in its own build folder
define sweep_build
SWEEP_BUILDS += $(SW)/b/$(1)/built
$(SW)/b/$(1)/built: $(ENERGY_SESS_SRC) lib/tile.tcl macros/$(2)_chain/macro.tcl | $(STAMP)
	@mkdir -p $$(@D); t=$$$$(date +%s); \
	 $$(MAKE) --no-print-directory B=$(SW)/b/$(1) DRIVE=$(3) $(4)_KEEPER_W=$(5) $(4)_KEEPER_L=$(6) CLOCK=common DUTY=0.5 \
	   $(SW)/b/$(1)/macros/voltdom__$(2)_chain.pex.spice $(SW)/b/$(1)/macros/voltdom__$(2)_chain_dly.pex.spice >$(SW)/b/$(1).log 2>&1; \
	 r="$(SW)/b/$(1)/results/macro-$(2)_chain.res $(SW)/b/$(1)/results/macro-$(2)_chain_dly.res"; \
	 if ls $$$$r >/dev/null 2>&1 && ! grep -qs '^FAIL' $$$$r; then echo ok >$$@; else echo "FAIL $(1) ($(SW)/b/$(1).log)" >$$@; fi; \
	 scripts/progress.sh sweep-build $$(words $$(SWEEP_BUILDS)) $$$$t sweep build $(1) "$$$$(cat $$@)"
endef
# one sweep point: style, build folder, clock, duty, corner
define sweep_point
SWEEP_POINTS += $(SW)/p/$(1)/results.txt
$(SW)/p/$(1)/results.txt: $(ENERGY_SESS_SRC) bench/energy/sweep.sh $(3)
	@mkdir -p $$(@D); t=$$$$(date +%s); \
	 if grep -qs '^FAIL' $(3); then mkdir -p $(SW)/p/$(1); echo "$(2) $(4) $(5) $(6) $(7)" >$(SW)/p/$(1)/point.txt; echo "$$$$(cat $(3)): its cells or macros fail their checks, not measured" >$(SW)/p/$(1)/skipped; : >$$@; \
	 else rm -f $(SW)/p/$(1)/skipped; $(SWEEP_SETS) bench/energy/sweep.sh $(SW)/p/$(1) $(4) $(2) $(7) $(5) $(6) || echo "sweep point $(1) failed ($(SW)/p/$(1)/bench.log)" >&2; touch $$@; fi; \
	 scripts/progress.sh sweep $$(words $$(SWEEP_POINTS)) $$$$t sweep $(1) "$$$$(awk '{print $$$$3, $$$$4}' $$@ | tr '\n' ' ')"
endef
sw_b = $(call sw_bname,$(1),$(2),$(3))
sw_one_build = $(eval $(call sweep_build,$(call sw_b,$(1),$(2),$(3)),$(1),$(2),$(call sw_fam,$(1)),$(word 1,$(subst /, ,$(3))),$(word 2,$(subst /, ,$(3)))))
sw_one_point = $(eval $(call sweep_point,$(call sw_b,$(1),$(2),$(3))-$(4)-$(5)-$(6),$(1),$(SW)/b/$(call sw_b,$(1),$(2),$(3))/built,$(SW)/b/$(call sw_b,$(1),$(2),$(3)),$(4),$(5),$(6)))
$(foreach st,xc sr,$(foreach d,$(SWEEP_DRIVES),$(foreach k,$(SWEEP_$(call sw_fam,$(st))_KEEPER),$(call sw_one_build,$(st),$(d),$(k))$(foreach c,$(SWEEP_CLOCKS),$(foreach u,$(SWEEP_DUTY),$(foreach co,$(SWEEP_CORNERS),$(call sw_one_point,$(st),$(d),$(k),$(c),$(u),$(co))))))))
# the kit chain (static: one point per corner) and the registers alone (per corner and duty), on this build's macros
$(foreach co,$(SWEEP_CORNERS),$(eval $(call sweep_point,kit-$(co),kit,$(B)/macros/voltdom__kit_chain.pex.spice,$(B),common,0.5,$(co)))$(foreach u,$(SWEEP_DUTY),$(eval $(call sweep_point,reg-$(u)-$(co),reg,$(B)/macros/voltdom__reg_pair.pex.spice,$(B),common,$(u),$(co)))))
.PHONY: sweep
$(B)/reports/sweep.csv $(B)/reports/sweep.md $(B)/reports/sweep.svg &: $(SWEEP_POINTS) bench/energy/sweep_report.py
	@mkdir -p $(B)/reports; python3 bench/energy/sweep_report.py $(SW) $(B)/reports/sweep.csv $(B)/reports/sweep.md $(B)/reports/sweep.svg
sweep: $(B)/reports/sweep.md
	@if [ -s $(B)/reports/energy.md ]; then sed -i '/^## Sweep: /,$$d' $(B)/reports/energy.md; cat $(B)/reports/sweep.md >>$(B)/reports/energy.md; fi
	@cat $(B)/reports/sweep.md
