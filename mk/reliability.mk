# Reliability that measures (issue 12; bench/reliability, docs/reliability.md): keeper hold run to failure (rail and
# XC both-rails-floating cases, cut-keeper copy), mismatch (the kit's *_mm corners) for hold and charge-sharing
# droop, input-noise curves beside the kit's nand4_1. Every dynamic cell found in cells/ (a schematic with a CLK
# port; the benches keep those with a precharged node) and the damaged copies (*_cutkeeper variants).
# `make test`: reduced length ($(R)/rel-*.res); `make` (target reliability): full length ($(R)/relfull-*.res and
# $(B)/reports/reliability.md). Each ngspice session is a target of its own, so make's -j spreads them.
REL_CLK   := $(patsubst %.spice,%,$(notdir $(shell grep -lE '^\.subckt \S+ .*CLK( |$$)' $(wildcard cells/*/voltdom__*.spice) /dev/null)))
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
RD := $(B)/rel

# one session: $(call rel_run,DIR,LABEL,COMMAND); a failed run leaves no tab file, so the judge reports it
define rel_run
	@rm -rf $(1); mkdir -p $(1) $(B)/log; t=$$(date +%s); $(3) >$(B)/log/rel-$(notdir $(1)).log 2>&1 || true; \
	 scripts/progress.sh reliability $(REL_N) $$t reliability $(2)
endef
# judge: $(call rel_judge,PART,OUT.res,ARGS); a judge error becomes a FAIL line
define rel_judge
	@rm -f $(2); mkdir -p $(R) $(B)/log; $(REL_J) $(1) $(2) $(2:.res=.md) $(3) >$(B)/log/rel-judge-$(notdir $(2)).log 2>&1 \
	 || echo "FAIL $(notdir $(2:.res=)) judge error or missing bench output ($(B)/log/rel-judge-$(notdir $(2)).log)" >>$(2)
endef

# --- make test: reduced length (100 us hold at ff with two step sizes, 10 mismatch samples, 2-round noise at tt) ---
REL_Q := $(RD)/q-hold $(RD)/q-hold-fine $(RD)/q-mc-hold $(RD)/q-mc-share $(RD)/q-noise
REL_N := $(words $(REL_Q))
$(RD)/q-hold/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/q-hold,hold ff 100 us,tclsh $< ff 1.80 100 $(RD)/q-hold 100e-6 10e-6 1 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/q-hold-fine/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/q-hold-fine,hold ff 100 us fine steps,tclsh $< ff 1.80 100 $(RD)/q-hold-fine 100e-6 1e-6 1 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/q-mc-hold/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_DYN))
	$(call rel_run,$(RD)/q-mc-hold,mismatch hold 10 samples,tclsh $< ff_mm 1.80 100 $(RD)/q-mc-hold 20e-6 10e-6 5 2 $(call REL_PEX,$(REL_DYN)))
$(RD)/q-mc-share/share.tsv: bench/reliability/share_mc.tcl $(REL_SRC) $(call REL_PEX,$(REL_DYN))
	$(call rel_run,$(RD)/q-mc-share,mismatch charge sharing 10 samples,tclsh $< ss_mm 1.60 100 $(RD)/q-mc-share 10 1 $(call REL_PEX,$(REL_DYN)))
$(RD)/q-noise/noise.tsv: bench/reliability/noise.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/q-noise,noise tt 2 rounds,tclsh $< tt 1.80 25 $(RD)/q-noise 2 $(call REL_PEX,$(REL_CELLS)))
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
# 200 mismatch samples per cell (hold at ff_mm 1.80 V 100 C over REL_MC_TSTOP, droop at ss_mm 1.60 V 100 C); noise
# curves at tt and ss, 4 rounds (about 1.8 V / 4^4 = 7 mV resolution) ---
REL_F_HOLD := $(foreach c,$(REL_HOLD_CORNERS),$(RD)/f-hold-$(c)/hold.tsv)
REL_F_MCH  := $(foreach c,$(REL_DYN),$(RD)/f-mch-$(c)/hold.tsv)
REL_F_MCS  := $(foreach c,$(REL_DYN),$(RD)/f-mcs-$(c)/share.tsv)
$(RD)/f-hold-%/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/f-hold-$*,hold $* 10 ms,tclsh $< $* 1.80 100 $(RD)/f-hold-$* $(REL_TSTOP) $(REL_TMAX) 1 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/f-hold-fine/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(call REL_PEX,$(REL_CELLS))
	$(call rel_run,$(RD)/f-hold-fine,hold ff 10 ms fine steps,tclsh $< ff 1.80 100 $(RD)/f-hold-fine $(REL_TSTOP) 1e-6 1 1 $(call REL_PEX,$(REL_CELLS)))
$(RD)/f-mch-%/hold.tsv: bench/reliability/hold.tcl $(REL_SRC) $(B)/spice/%.pex.spice
	$(call rel_run,$(RD)/f-mch-$*,mismatch hold $*,tclsh $< ff_mm 1.80 100 $(RD)/f-mch-$* $(REL_MC_TSTOP) $(REL_TMAX) 20 10 $(B)/spice/$*.pex.spice)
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
reliability-quick: $(R)/rel-hold.res $(R)/rel-steps.res $(R)/rel-mc.res $(R)/rel-noise.res
	@cat $^
all: reliability
