# The kit reference multipliers and the multiplier bench (issue 13; docs/multiplier_kit.md).
# blocks/mult_kit/run.sh builds hand (the Wallace tree written in kit cells) and synth (yosys of p = a * b on the
# kit's Liberty): OpenROAD on the kit's rows, Magic GDS/DRC/extraction with parasitics, KLayout deck, LVS; one
# $(R)/mult_kit-<impl>.res each. bench/mult/mult_bench.py measures every implementation of MULT_IMPLS in one
# ngspice session per corner; `make mult` writes $(B)/mult/multiplier.{md,csv,svg} (`make reports-update`
# copies them to reports/), `make test` runs the short check ($(R)/mult-quick.res).
MULT_KIT := hand synth
MULT_KIT_RES := $(foreach i,$(MULT_KIT),$(R)/mult_kit-$(i).res)
MULT_KIT_SRC := blocks/mult_kit/run.sh blocks/mult_kit/flow.tcl blocks/mult_kit/magic.tcl bench/mult/netnames.py \
                scripts/block_power.tcl scripts/block_stats.tcl scripts/block_lvs.sh scripts/drc_report.tcl scripts/drc_klayout.sh
$(R)/mult_kit-hand.res: blocks/mult_kit/mult_kit_hand.v
$(R)/mult_kit-synth.res: blocks/mult_kit/mult_kit_rtl.v
$(R)/mult_kit-%.res: $(MULT_KIT_SRC) | $(STAMP)
	@mkdir -p $(R) $(B)/log; t=$$(date +%s); blocks/mult_kit/run.sh $* >$(B)/log/mult_kit-$*.log 2>&1 \
	 || echo "FAIL mult_kit-$*-routed blocks/mult_kit/run.sh exited non-zero ($(B)/log/mult_kit-$*.log)" >$@; \
	 scripts/progress.sh mult_kit $(words $(MULT_KIT)) $$t mult_kit $*
$(B)/mult_kit/%/pex.done: $(R)/mult_kit-%.res ;
EXTRA_RES += $(MULT_KIT_RES)

# --- the implementations the bench measures: one line each, name|flat netlist with parasitics|probe file
#     (the capture D net of each product bit under its aliases)|area file (a line "cells_um2 X", else "size_um W H")|
#     launch/capture clock edge (rise|fall)|clock duty (high fraction). The first is the reference of the ratios.
#     A domino macro is one more line, e.g.
#     MULT_IMPLS += wallace4_sr|$(B)/macros/voltdom__wallace4_sr.pex.spice|macros/wallace4/probes.txt|$(B)/macros/voltdom__wallace4_sr.magic.rpt|fall|0.5
MULT_IMPLS := kit_hand|$(B)/mult_kit/hand/mult_kit_hand.pex.spice|$(B)/mult_kit/hand/probes.txt|$(B)/mult_kit/hand/area.txt|rise|0.5 \
              kit_synth|$(B)/mult_kit/synth/mult_kit_synth.pex.spice|$(B)/mult_kit/synth/probes.txt|$(B)/mult_kit/synth/area.txt|rise|0.5
mult_field = $(word $(2),$(subst |, ,$(1)))
MULT_SRC := bench/mult/mult_bench.py bench/mult/netnames.py
# the damaged copy: the hand multiplier with r4's SUM and COUT drivers exchanged (one sum output swapped)
MULT_BAD := $(B)/mult/bad/mult_kit_hand_bad.pex.spice
$(MULT_BAD): $(R)/mult_kit-hand.res bench/mult/netnames.py
	@mkdir -p $(@D); python3 bench/mult/netnames.py swap $(B)/mult_kit/hand/mult_kit_hand.pex.spice $@ \
	  "$$(python3 bench/mult/netnames.py pins $(B)/mult_kit/hand/mult_kit_hand.v r4.SUM | tr ' ' ,)" \
	  "$$(python3 bench/mult/netnames.py pins $(B)/mult_kit/hand/mult_kit_hand.v r4.COUT | tr ' ' ,)" >$(@D)/swap.log
MULT_BAD_LINE := kit_handbad|$(MULT_BAD)|$(B)/mult_kit/hand/probes.txt|$(B)/mult_kit/hand/area.txt|rise|0.5

# clock of the measurement (a changed one re-runs the sessions through the stamp)
MULT_PERIOD ?= 4e-9
MULT_SS_PERIOD ?= 8e-9
MULT_STEXT := $(MULT_PERIOD) $(MULT_SS_PERIOD) $(ENERGY_FAST) $(MULT_IMPLS)
MULT_STAMP := $(B)/mult-session.stamp
$(shell $(call knob_stamp,$(MULT_STAMP),$(MULT_STEXT)))
mult_period = $(if $(filter ss,$(1)),$(MULT_SS_PERIOD),$(MULT_PERIOD))
# the full sessions at the energy bench's checked settings (mk/energy.mk, ENERGY_FAST); the short check of make
# test at ngspice's default tolerances (a function check)
MULT_ENV = BUILD=$(B) $(ENERGY_FAST)
MULT_QENV = BUILD=$(B) TSTEP=$(or $(TSTEP),100p)
mult_table = mkdir -p $(dir $(1)); printf '%s\n' $(foreach i,$(2),"$(subst |, ,$(i))") >$(1)

# One ngspice session per corner and implementation (each a make target, so make's -j runs them side by side):
# ngspice's subcircuit expansion grows faster than the netlist (one flat multiplier: 13 s, three in one deck: 195 s
# of a 208 s session), so every implementation gets a session of its own, at the same settings and clock.
mult_tag = $(call mult_field,$(1),1)
$(foreach i,$(MULT_IMPLS) $(MULT_BAD_LINE),$(eval MULT_LINE_$(call mult_tag,$(i)) := $(i)))
MULT_TAGS := $(foreach i,$(MULT_IMPLS),$(call mult_tag,$(i)))
# the files a session of one implementation needs (a kit build through its .res)
mult_deps = $(foreach f,$(call mult_field,$(MULT_LINE_$(1)),2) $(call mult_field,$(MULT_LINE_$(1)),3),$(if $(filter $(B)/mult_kit/%,$(f)),$(R)/mult_kit-$(word 1,$(subst /, ,$(patsubst $(B)/mult_kit/%,%,$(f)))).res,$(f)))

# --- make: the full measurement at tt and ss: all 256 products, random and worst-case energy, delay; then the
#     fmax session (bisection replaying the slowest transitions); report with ratios to the first implementation
define mult_full
$(B)/mult/full/$(1)/$(2)/results.json: $(MULT_SRC) $(MULT_STAMP) $(call mult_deps,$(2))
	@t=$$$$(date +%s); $$(call mult_table,$$(@D)/impls.txt,$(MULT_LINE_$(2))); \
	 $(MULT_ENV) PERIOD=$(call mult_period,$(1)) python3 bench/mult/mult_bench.py session $(1) $$(@D) $$(@D)/impls.txt check,random,worst >$$(@D)/bench.log 2>&1; \
	 scripts/progress.sh mult $(words $(MULT_FULL_ALL)) $$$$t mult $(1) $(2) "$$$$(tail -1 $$(@D)/bench.log)"
$(B)/mult/full/$(1)-fmax/$(2)/results.json: $(B)/mult/full/$(1)/$(2)/results.json
	@t=$$$$(date +%s); mkdir -p $$(@D); $(MULT_ENV) PERIOD=$(call mult_period,$(1)) python3 bench/mult/mult_bench.py fmax $(1) $$(@D) $$< >$$(@D)/bench.log 2>&1; \
	 scripts/progress.sh mult $(words $(MULT_FULL_ALL)) $$$$t mult $(1) $(2) fmax "$$$$(tail -1 $$(@D)/bench.log)"
endef
MULT_FULL := $(foreach c,tt ss,$(foreach g,$(MULT_TAGS),$(B)/mult/full/$(c)/$(g)))
MULT_FULL_ALL := $(foreach d,$(MULT_FULL),$(d)/results.json $(subst /full/tt/,/full/tt-fmax/,$(subst /full/ss/,/full/ss-fmax/,$(d)))/results.json)
$(foreach c,tt ss,$(foreach g,$(MULT_TAGS),$(eval $(call mult_full,$(c),$(g)))))
MULT_REPORT := $(B)/mult/multiplier.md $(B)/mult/multiplier.csv $(B)/mult/multiplier.svg
$(MULT_REPORT) &: $(MULT_FULL_ALL) bench/mult/report.py
	@python3 bench/mult/report.py $(B)/mult $(MULT_FULL) >$(B)/mult/report.log 2>&1 || { echo "multiplier bench reported failures ($(B)/mult/multiplier.res)"; grep ^FAIL $(B)/mult/multiplier.res; }
	@test -s $(B)/mult/multiplier.md && touch $(MULT_REPORT)
.PHONY: mult
mult: $(MULT_REPORT)
	@mkdir -p $(B)/reports; cp $(MULT_REPORT) $(B)/reports/; sed -n '/^## /,$$p' $(B)/mult/multiplier.md
all: mult
REPORTS += multiplier.md multiplier.csv multiplier.svg

# --- make test: the short check (MULT_QUICK_N LFSR operand pairs at the measuring clock, ngspice's default
#     tolerances) of every implementation at tt and ss, and the damaged copy at tt, which must be wrong
MULT_QUICK_N ?= 4
MULT_QUICK_SET := $(foreach g,$(MULT_TAGS) kit_handbad,tt/$(g)) $(foreach g,$(MULT_TAGS),ss/$(g))
MULT_QUICK := $(foreach s,$(MULT_QUICK_SET),$(B)/mult/quick/$(s)/results.json)
define mult_quick
$(B)/mult/quick/$(1)/$(2)/results.json: $(MULT_SRC) $(call mult_deps,$(2)) $(if $(filter kit_handbad,$(2)),$(MULT_BAD))
	@t=$$$$(date +%s); $$(call mult_table,$$(@D)/impls.txt,$(MULT_LINE_$(2))); \
	 $(MULT_QENV) NRAND=$(MULT_QUICK_N) PERIOD=$(call mult_period,$(1)) python3 bench/mult/mult_bench.py session $(1) $$(@D) $$(@D)/impls.txt random >$$(@D)/bench.log 2>&1; \
	 scripts/progress.sh mult-quick $(words $(MULT_QUICK)) $$$$t mult-quick $(1) $(2) "$$$$(tail -1 $$(@D)/bench.log)"
endef
$(foreach s,$(MULT_QUICK_SET),$(eval $(call mult_quick,$(word 1,$(subst /, ,$(s))),$(word 2,$(subst /, ,$(s))))))
TEST_RERUN += $(MULT_QUICK)
$(R)/mult-quick.res: $(MULT_QUICK) bench/mult/report.py
	@mkdir -p $(R); python3 bench/mult/report.py --check $(MULT_QUICK) >$@ 2>&1 || grep -q ^FAIL $@ || echo "FAIL mult-quick report.py failed: $$(tail -1 $@)" >>$@
EXTRA_RES += $(R)/mult-quick.res
