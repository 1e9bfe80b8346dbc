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
MULT_FILES := $(foreach i,$(MULT_IMPLS),$(call mult_field,$(i),2) $(call mult_field,$(i),3))
# a kit netlist's file comes with its build's check (make knows them through the .res)
MULT_DEPS := $(foreach f,$(MULT_FILES),$(if $(filter $(B)/mult_kit/%,$(f)),$(R)/mult_kit-$(word 1,$(subst /, ,$(patsubst $(B)/mult_kit/%,%,$(f)))).res,$(f)))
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
MULT_STEXT := $(MULT_PERIOD) $(MULT_SS_PERIOD) $(or $(TSTEP),100p) $(MULT_IMPLS)
MULT_STAMP := $(B)/mult-session.stamp
$(shell $(call knob_stamp,$(MULT_STAMP),$(MULT_STEXT)))
mult_period = $(if $(filter ss,$(1)),$(MULT_SS_PERIOD),$(MULT_PERIOD))
MULT_ENV = BUILD=$(B) TSTEP=$(or $(TSTEP),100p)
mult_table = mkdir -p $(dir $(1)); printf '%s\n' $(foreach i,$(2),"$(subst |, ,$(i))") >$(1)

# --- make: the full measurement, every implementation, tt and ss: all 256 products, random and worst-case energy,
#     delay (one session per corner); then fmax (a session per corner: bisection on the slowest transitions)
MULT_FULL := $(foreach c,tt ss,$(B)/mult/full/$(c)/results.json)
$(B)/mult/full/%/results.json: $(MULT_SRC) $(MULT_DEPS) $(MULT_STAMP)
	@t=$$(date +%s); $(call mult_table,$(@D)/impls.txt,$(MULT_IMPLS)); \
	 $(MULT_ENV) PERIOD=$(call mult_period,$*) python3 bench/mult/mult_bench.py session $* $(@D) $(@D)/impls.txt check,random,worst 0 >$(@D)/bench.log 2>&1; \
	 scripts/progress.sh mult 4 $$t mult $* "$$(tail -1 $(@D)/bench.log)"
$(B)/mult/full/%-fmax/results.json: $(B)/mult/full/%/results.json
	@t=$$(date +%s); mkdir -p $(@D); $(MULT_ENV) PERIOD=$(call mult_period,$*) python3 bench/mult/mult_bench.py fmax $* $(@D) $< >$(@D)/bench.log 2>&1; \
	 scripts/progress.sh mult 4 $$t mult $* fmax "$$(tail -1 $(@D)/bench.log)"
MULT_REPORT := $(B)/mult/multiplier.md $(B)/mult/multiplier.csv $(B)/mult/multiplier.svg
$(MULT_REPORT) &: $(MULT_FULL) $(foreach c,tt ss,$(B)/mult/full/$(c)-fmax/results.json) bench/mult/report.py
	@python3 bench/mult/report.py $(B)/mult $(B)/mult/full/tt $(B)/mult/full/ss
.PHONY: mult
mult: $(MULT_REPORT)
	@mkdir -p $(B)/reports; cp $(MULT_REPORT) $(B)/reports/; sed -n '/^## /,$$p' $(B)/mult/multiplier.md
all: mult
REPORTS += multiplier.md multiplier.csv multiplier.svg

# --- make test: the short check (MULT_QUICK_N operand pairs, the LFSR's, at the measuring clock) at tt with the
#     damaged copy and at ss; every product of every implementation right, the damaged copy wrong
MULT_QUICK_N ?= 16
MULT_QUICK := $(foreach c,tt ss,$(B)/mult/quick/$(c)/results.json)
TEST_RERUN += $(MULT_QUICK)
$(B)/mult/quick/tt/results.json: $(MULT_BAD)
$(B)/mult/quick/%/results.json: $(MULT_SRC) $(MULT_DEPS)
	@t=$$(date +%s); $(call mult_table,$(@D)/impls.txt,$(MULT_IMPLS) $(if $(filter tt,$*),$(MULT_BAD_LINE))); \
	 $(MULT_ENV) NRAND=$(MULT_QUICK_N) PERIOD=$(call mult_period,$*) python3 bench/mult/mult_bench.py session $* $(@D) $(@D)/impls.txt random 0 >$(@D)/bench.log 2>&1; \
	 scripts/progress.sh mult-quick 2 $$t mult-quick $* "$$(tail -1 $(@D)/bench.log)"
$(R)/mult-quick.res: $(MULT_QUICK) bench/mult/report.py
	@mkdir -p $(R); python3 bench/mult/report.py --check $(MULT_QUICK) >$@ 2>&1 || echo "FAIL mult-quick report.py failed: $$(tail -1 $@)" >>$@
EXTRA_RES += $(R)/mult-quick.res
