# Reliability that measures (issue 12; bench/reliability, docs/reliability.md): keeper hold run to failure (rail and
# XC both-rails-floating cases, cut-keeper copy), mismatch (the kit's *_mm corners) for hold and charge-sharing
# droop, input-noise curves beside the kit's nand4_1. Every dynamic cell found in cells/ (a schematic with a CLK
# port; the benches keep those with a precharged node) and the damaged copies (*_cutkeeper variants).
# `make test`: reduced length ($(R)/rel-*.res); `make` (target reliability): full length ($(R)/relfull-*.res and
# $(B)/reports/reliability.md). Each ngspice session is a target of its own, so make's -j spreads them.
REL_CLK   := $(shell tclsh bench/reliability/dyn_cells.tcl $(wildcard cells/*/voltdom__*.spice) 2>/dev/null)
REL_CELLS := $(filter $(REL_CLK) $(addsuffix _cutkeeper,$(REL_CLK)),$(CELLS))
REL_DYN   := $(filter-out %_cutkeeper,$(REL_CELLS))
REL_PEX    = $(foreach c,$(1),$(B)/spice/$(c).pex.spice)
REL_SRC   := bench/reliability/common.tcl bench/domino/netlist.tcl bench/domino/limits.tcl bench/domino/seq.tcl bench/domino/share_search.tcl
REL_J     := tclsh bench/reliability/judge.tcl
# full length: the hold run (s), largest step (s), mismatch samples as copies x runs, noise search rounds
REL_TSTOP ?= 10e-3
REL_TMAX  ?= 10e-6
REL_MC_TSTOP ?= 1e-4
REL_HOLD_CORNERS := ff tt ss sf fs
# mismatch corner of the hold samples: the nominal corner with the shortest hold (sf: XC's floating case)
REL_MC_HOLD ?= sf_mm
# corner of the reduced hold run of make test: the same worst corner
REL_Q_HOLD ?= sf
RD := $(B)/rel

# one session: $(call rel_run,DIR,LABEL,COMMAND); a failed run leaves no tab file, so the judge reports it.
# Progress counts the reduced sessions (q-*) and the full ones (f-*) apart.
define rel_run
	@rm -rf $(1); mkdir -p $(1) $(B)/log; t=$$(date +%s); $(3) >$(B)/log/rel-$(notdir $(1)).log 2>&1 || true; \
	 $(if $(filter q-%,$(notdir $(1))),scripts/progress.sh reliability $(REL_NQ) $$t reliability,scripts/progress.sh reliability-full $(REL_NF) $$t reliability full) $(2)
endef
# judge: $(call rel_judge,PART,OUT.res,ARGS); a judge error becomes a FAIL line
define rel_judge
	@rm -f $(2); mkdir -p $(R) $(B)/log; $(REL_J) $(1) $(2) $(2:.res=.md) $(3) >$(B)/log/rel-judge-$(notdir $(2)).log 2>&1 \
	 || echo "FAIL $(notdir $(2:.res=)) judge error or missing bench output ($(B)/log/rel-judge-$(notdir $(2)).log)" >>$(2)
endef

# --- make test: reduced length (100 us hold at sf with two step sizes, 3 mismatch samples of hold and 10 of droop,
# the noise limit tried at tt, where the cut-keeper copy must fail it) ---
REL_NQ = 6
REL_NF = $(words $(REL_HOLD_CORNERS) fine $(REL_DYN) $(REL_DYN) tt ss $(REL_ROWS))
$(RD)/q-hold/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/q-hold,hold $(REL_Q_HOLD) 100 us,tclsh $< $(REL_Q_HOLD) 1.80 100 $(RD)/q-hold 100e-6 10e-6 1 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/q-hold-fine/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/q-hold-fine,hold $(REL_Q_HOLD) 100 us fine steps,tclsh $< $(REL_Q_HOLD) 1.80 100 $(RD)/q-hold-fine 100e-6 1e-6 1 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/q-mc-hold/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/q-mc-hold,mismatch hold 3 samples,tclsh $< $(REL_MC_HOLD) 1.80 100 $(RD)/q-mc-hold 20e-6 10e-6 3 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/q-mc-share/share.tsv: bench/reliability/share_mc.tcl $(REL_SRC) $(call REL_PEX,$(REL_DYN))
	$(call rel_run,$(RD)/q-mc-share,mismatch charge sharing 10 samples,tclsh $< ss_mm 1.60 100 $(RD)/q-mc-share 10 1 $(call REL_PEX,$(REL_DYN)))
$(RD)/q-noise/noise.tsv: bench/reliability/noise.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/q-noise,noise tt at the stated limit,tclsh $< tt 1.80 25 $(RD)/q-noise 0 $(call REL_PEX,$(REL_CELLS)))
$(R)/rel-hold.res: bench/reliability/judge.tcl $(RD)/q-hold/hold.tsv
	$(call rel_judge,hold,$@,$(RD)/q-hold)
$(R)/rel-steps.res: bench/reliability/judge.tcl $(RD)/q-hold/hold.tsv $(RD)/q-hold-fine/hold.tsv
	$(call rel_judge,steps,$@,$(RD)/q-hold $(RD)/q-hold-fine)
$(R)/rel-mc.res: bench/reliability/judge.tcl $(RD)/q-mc-hold/hold.tsv $(RD)/q-mc-share/share.tsv
	$(call rel_judge,mc,$@,$(RD)/q-mc-hold/hold.tsv $(RD)/q-mc-share/share.tsv)
$(R)/rel-noise.res: bench/reliability/judge.tcl $(RD)/q-noise/noise.tsv
	$(call rel_judge,noise,$@,$(RD)/q-noise)
EXTRA_RES += $(R)/rel-hold.res $(R)/rel-steps.res $(R)/rel-mc.res $(R)/rel-noise.res

# --- make (all): full length. Hold 10 ms at the hot corner of every model corner and once at a tenth of the step;
# 200 mismatch samples per cell (hold at REL_MC_HOLD 1.80 V 100 C over REL_MC_TSTOP, droop at ss_mm 1.60 V 100 C); noise
# curves at tt and ss, 4 rounds (about 1.8 V / 4^4 = 7 mV resolution) ---
REL_F_HOLD := $(foreach c,$(REL_HOLD_CORNERS),$(RD)/f-hold-$(c)/hold.tsv)
REL_F_MCH  := $(foreach c,$(REL_DYN),$(RD)/f-mch-$(c)/hold.tsv)
REL_F_MCS  := $(foreach c,$(REL_DYN),$(RD)/f-mcs-$(c)/share.tsv)
$(RD)/f-hold-%/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/f-hold-$*,hold $* 10 ms,tclsh $< $* 1.80 100 $(RD)/f-hold-$* $(REL_TSTOP) $(REL_TMAX) 1 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/f-hold-fine/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/f-hold-fine,hold ff 10 ms fine steps,tclsh $< ff 1.80 100 $(RD)/f-hold-fine $(REL_TSTOP) 1e-6 1 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/f-mch-%/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(B)/spice/%.pex.spice
	$(call rel_run,$(RD)/f-mch-$*,mismatch hold $*,tclsh $< $(REL_MC_HOLD) 1.80 100 $(RD)/f-mch-$* $(REL_MC_TSTOP) $(REL_TMAX) 20 10 $(B)/spice/$*.pex.spice)
$(RD)/f-mcs-%/share.tsv: bench/reliability/share_mc.tcl $(REL_SRC) $(B)/spice/%.pex.spice
	$(call rel_run,$(RD)/f-mcs-$*,mismatch droop $*,tclsh $< ss_mm 1.60 100 $(RD)/f-mcs-$* 50 4 $(B)/spice/$*.pex.spice)
$(RD)/f-noise-tt/noise.tsv: bench/reliability/noise.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/f-noise-tt,noise tt,tclsh $< tt 1.80 25 $(RD)/f-noise-tt 4 $(call REL_PEX,$(REL_CELLS)))
$(RD)/f-noise-ss/noise.tsv: bench/reliability/noise.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/f-noise-ss,noise ss,tclsh $< ss 1.60 100 $(RD)/f-noise-ss 4 $(call REL_PEX,$(REL_CELLS)))
# the mismatch hold files of all cells as one (the judge reads one hold file)
$(RD)/f-mch.tsv: $(REL_F_MCH)
	@head -1 $< >$@; grep -hv '^#' $^ >>$@ || true
$(R)/relfull-hold.res: bench/reliability/judge.tcl $(REL_F_HOLD)
	$(call rel_judge,hold,$@,$(dir $(REL_F_HOLD)))
$(R)/relfull-steps.res: bench/reliability/judge.tcl $(RD)/f-hold-ff/hold.tsv $(RD)/f-hold-fine/hold.tsv
	$(call rel_judge,steps,$@,$(RD)/f-hold-ff $(RD)/f-hold-fine)
$(R)/relfull-mc.res: bench/reliability/judge.tcl $(RD)/f-mch.tsv $(REL_F_MCS)
	$(call rel_judge,mc,$@,$(RD)/f-mch.tsv $(subst $(REL_SP),$(REL_COMMA),$(strip $(REL_F_MCS))))
$(R)/relfull-noise.res: bench/reliability/judge.tcl $(RD)/f-noise-tt/noise.tsv $(RD)/f-noise-ss/noise.tsv
	$(call rel_judge,noise,$@,$(RD)/f-noise-tt $(RD)/f-noise-ss)
REL_FULL := $(R)/relfull-hold.res $(R)/relfull-steps.res $(R)/relfull-mc.res $(R)/relfull-noise.res
REL_COMMA := ,
REL_SP := $(subst ,, )
.PHONY: reliability reliability-quick
reliability: $(REL_FULL)
	@mkdir -p $(B)/reports; { echo "# voltdom reliability, full length (make reliability; bench/reliability, docs/reliability.md)"; \
	 for f in $(REL_FULL:.res=.md); do echo; echo "## $$(basename $$f .md)"; echo; cat $$f; done; \
	 echo; echo '```'; cat $(REL_FULL); echo '```'; } >$(B)/reports/reliability.md
	@cat $(REL_FULL)
reliability-quick: $(R)/rel-hold.res $(R)/rel-steps.res $(R)/rel-mc.res $(R)/rel-noise.res $(R)/rel-droop.res
	@cat $^
all: reliability

# --- decap against the block's own grid (bench/droop/row.tcl, docs/droop.md, tech/decap.tcl): a row of N stages of
# each macro's dynamic cells (macros/<m>/cells that are dynamic cells), all evaluating at once at ss 1.60 V 100 C,
# swept over decap cells per stage; make test: the stated figure and no decap only, on the first such macro ---
REL_ROW_N ?= 6
REL_ROWS  := $(foreach m,$(MACROS),$(if $(filter $(REL_DYN),$(shell cat macros/$(m)/cells 2>/dev/null)),$(m)))
REL_PER   := $(shell sed -n 's/.*dict set decap per_stage *\([0-9.]*\).*/\1/p' tech/decap.tcl)
REL_DCELL := $(shell sed -n 's/.*dict set decap cell *\([^ ]*\).*/\1/p' tech/decap.tcl)
# the stage list of macro $(1): pex:width per dynamic cell of the macro
rel_stages = $(foreach c,$(filter $(REL_DYN),$(shell cat macros/$(1)/cells)),$(B)/spice/$(c).pex.spice:$$(awk '/SIZE/{print $$2; exit}' $(B)/lef/$(c).lef))
rel_row = tclsh bench/droop/row.tcl ss 1.60 100 $(RD)/$(2) $(REL_ROW_N) $$(sed -n 's/.*dict set decap limit *\([0-9.]*\).*/\1/p' tech/decap.tcl) "$(3)" \
	$(B)/spice/$(REL_DCELL).pex.spice $$(awk '/SIZE/{print $$2; exit}' $(B)/lef/$(REL_DCELL).lef) $$(tclsh bench/droop/grid.tcl 2>/dev/null) $(call rel_stages,$(1))
REL_ROW_SRC := bench/droop/row.tcl bench/droop/grid.tcl tech/decap.tcl tech/rules.tcl scripts/block_power.tcl bench/domino/netlist.tcl $(B)/spice/$(REL_DCELL).pex.spice
$(RD)/q-row/row.tsv: $(REL_ROW_SRC) $(call REL_PEX,$(REL_DYN))
	$(call rel_run,$(RD)/q-row,row droop $(firstword $(REL_ROWS)),$(call rel_row,$(firstword $(REL_ROWS)),q-row,0 $(REL_PER)))
$(RD)/f-row-%/row.tsv: $(REL_ROW_SRC) $(call REL_PEX,$(REL_DYN)) macros/%/cells
	$(call rel_run,$(RD)/f-row-$*,row droop $*,$(call rel_row,$*,f-row-$*,0 1 2 3 4 6 8))
$(R)/rel-droop.res: bench/reliability/judge.tcl $(RD)/q-row/row.tsv
	$(call rel_judge,droop,$@,$(RD)/q-row/row.tsv --)
$(R)/relfull-droop.res: bench/reliability/judge.tcl $(foreach m,$(REL_ROWS),$(RD)/f-row-$(m)/row.tsv) $(foreach m,$(REL_ROWS),$(R)/macro-$(m).res)
	$(call rel_judge,droop,$@,$(foreach m,$(REL_ROWS),$(RD)/f-row-$(m)/row.tsv) -- $(wildcard $(B)/macros/*.decap))
EXTRA_RES += $(R)/rel-droop.res
REL_FULL += $(R)/relfull-droop.res
reliability: $(R)/relfull-droop.res
.PHONY: droop-row
droop-row: $(R)/rel-droop.res $(R)/relfull-droop.res
	@cat $^
