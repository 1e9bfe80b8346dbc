# Reliability that measures (issue 12; bench/reliability, docs/reliability.md): keeper hold run to failure (rail and
# XC both-rails-floating cases, cut-keeper copy), mismatch (the kit's *_mm corners) for hold and charge-sharing
# droop, input-noise curves beside the kit's nand4_1. Every dynamic cell found in cells/ (a schematic with a CLK
# port; the benches keep those with a precharged node) and the damaged copies (*_cutkeeper variants).
# `make test`: reduced length ($(R)/rel-*.res); `make` (target reliability): full length ($(R)/relfull-*.res and
# $(B)/reports/reliability.md). One target per bench x cell ($(RD)/<bench>/<cell>/*.tsv; the kit's nand4_1 of the
# noise bench as a cell "kit"), so make's -j spreads them and each circuit stays small (the bench runs it as
# decks of at most 25 instances, rel::sessions: ngspice's cost grows faster than the instance count); the cells'
# tab files are joined ($(RD)/<bench>/*.tsv, header line first) into the file the judge reads.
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

# a session's name: its folder under $(RD) with / as - (q-hold/voltdom__srand4_1 -> q-hold-voltdom__srand4_1)
rel_name = $(subst /,-,$(patsubst $(RD)/%,%,$(1)))
# one session: $(call rel_run,DIR,LABEL,COMMAND); a failed run leaves no tab file, so the join and the judge report it.
# Progress counts the reduced sessions (q-*) and the full ones (f-*) apart.
define rel_run
	@rm -rf $(1); mkdir -p $(1) $(B)/log; t=$$(date +%s); $(3) >$(B)/log/rel-$(call rel_name,$(1)).log 2>&1 || true; \
	 $(if $(filter q-%,$(call rel_name,$(1))),scripts/progress.sh reliability $(REL_NQ) $$t reliability,scripts/progress.sh reliability-full $(REL_NF) $$t reliability full) $(2)
endef
# one bench x cell: $(call rel_cell,DIR,SCRIPT,TSV,LABEL,ARGS BEFORE OUTDIR,ARGS AFTER OUTDIR) defines the pattern rule
# $(RD)/DIR/<cell>/TSV (the cell's extracted netlist its only netlist) and, for noise.tcl, $(RD)/DIR/kit/TSV (the
# kit's nand4_1 alone)
define rel_cell
$(RD)/$(1)/%/$(3): bench/reliability/$(2) $(REL_SRC) $(B)/spice/%.pex.spice
	$$(call rel_run,$(RD)/$(1)/$$*,$(4) $$*,tclsh $$< $(5) $(RD)/$(1)/$$* $(6) $(B)/spice/$$*.pex.spice)
$(if $(filter noise.tcl,$(2)),$(RD)/$(1)/kit/$(3): bench/reliability/$(2) $(REL_SRC)
	$$(call rel_run,$(RD)/$(1)/kit,$(4) kit nand4_1,tclsh $$< $(5) $(RD)/$(1)/kit $(6) kit))
endef
# the cells' tab files joined: $(call rel_join,DIR,TSV,CELLS) defines $(RD)/DIR/TSV: the first part's header line,
# then every part's rows; a part missing or without rows leaves no joined file (the judge reports a FAIL) and is
# named in $(B)/log/rel-join-DIR.log
define rel_join
$(RD)/$(1)/$(2): $(foreach c,$(3),$(RD)/$(1)/$(c)/$(2))
	@rm -f $$@ $(B)/log/rel-join-$(1).log; mkdir -p $(B)/log; miss=; for f in $$^; do grep -qv '^#' $$$$f 2>/dev/null || miss="$$$$miss $$$$f"; done; \
	 if [ -n "$$$$miss" ]; then echo "no rows in:$$$$miss" >$(B)/log/rel-join-$(1).log; \
	 else { head -1 $$<; grep -hv '^#' $$^; } >$$@; fi
endef
# judge: $(call rel_judge,PART,OUT.res,ARGS); a judge error becomes a FAIL line
define rel_judge
	@rm -f $(2); mkdir -p $(R) $(B)/log; $(REL_J) $(1) $(2) $(2:.res=.md) $(3) >$(B)/log/rel-judge-$(notdir $(2)).log 2>&1 \
	 || echo "FAIL $(notdir $(2:.res=)) judge error or missing bench output ($(B)/log/rel-judge-$(notdir $(2)).log, $(B)/log/rel-join-*.log)" >>$(2)
endef

# --- make test: reduced length (100 us hold at sf with two step sizes, 3 mismatch samples of hold and 10 of droop,
# the noise limit tried at tt, where the cut-keeper copy must fail it); the row droop below is one more session ---
REL_NQ = $(words $(REL_CELLS) $(REL_CELLS) $(REL_CELLS) $(REL_DYN) $(REL_CELLS) kit q-row)
REL_NF = $(words $(foreach c,$(REL_HOLD_CORNERS) fine,$(REL_CELLS)) $(REL_DYN) $(REL_DYN) $(REL_CELLS) kit $(REL_CELLS) kit $(REL_ROWS))
$(eval $(call rel_cell,q-hold,hold.tcl,hold.tsv,hold $(REL_Q_HOLD) 100 us,$(REL_Q_HOLD) 1.80 100,100e-6 10e-6 1 1))
$(eval $(call rel_cell,q-hold-fine,hold.tcl,hold.tsv,hold $(REL_Q_HOLD) 100 us fine steps,$(REL_Q_HOLD) 1.80 100,100e-6 1e-6 1 1))
$(eval $(call rel_cell,q-mc-hold,hold.tcl,hold.tsv,mismatch hold 3 samples,$(REL_MC_HOLD) 1.80 100,20e-6 10e-6 3 1))
$(eval $(call rel_cell,q-mc-share,share_mc.tcl,share.tsv,mismatch charge sharing 10 samples,ss_mm 1.60 100,10 1))
$(eval $(call rel_cell,q-noise,noise.tcl,noise.tsv,noise tt at the stated limit,tt 1.80 25,0))
$(eval $(call rel_join,q-hold,hold.tsv,$(REL_CELLS)))
$(eval $(call rel_join,q-hold-fine,hold.tsv,$(REL_CELLS)))
$(eval $(call rel_join,q-mc-hold,hold.tsv,$(REL_CELLS)))
$(eval $(call rel_join,q-mc-share,share.tsv,$(REL_DYN)))
$(eval $(call rel_join,q-noise,noise.tsv,$(REL_CELLS) kit))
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
$(foreach c,$(REL_HOLD_CORNERS),$(eval $(call rel_cell,f-hold-$(c),hold.tcl,hold.tsv,hold $(c) 10 ms,$(c) 1.80 100,$(REL_TSTOP) $(REL_TMAX) 1 1)))
$(eval $(call rel_cell,f-hold-fine,hold.tcl,hold.tsv,hold ff 10 ms fine steps,ff 1.80 100,$(REL_TSTOP) 1e-6 1 1))
$(eval $(call rel_cell,f-mch,hold.tcl,hold.tsv,mismatch hold,$(REL_MC_HOLD) 1.80 100,$(REL_MC_TSTOP) $(REL_TMAX) 20 10))
$(eval $(call rel_cell,f-mcs,share_mc.tcl,share.tsv,mismatch droop,ss_mm 1.60 100,50 4))
$(eval $(call rel_cell,f-noise-tt,noise.tcl,noise.tsv,noise tt,tt 1.80 25,4))
$(eval $(call rel_cell,f-noise-ss,noise.tcl,noise.tsv,noise ss,ss 1.60 100,4))
$(foreach c,$(REL_HOLD_CORNERS) fine,$(eval $(call rel_join,f-hold-$(c),hold.tsv,$(REL_CELLS))))
$(eval $(call rel_join,f-mch,hold.tsv,$(REL_DYN)))
$(eval $(call rel_join,f-mcs,share.tsv,$(REL_DYN)))
$(eval $(call rel_join,f-noise-tt,noise.tsv,$(REL_CELLS) kit))
$(eval $(call rel_join,f-noise-ss,noise.tsv,$(REL_CELLS) kit))
REL_F_HOLD := $(foreach c,$(REL_HOLD_CORNERS),$(RD)/f-hold-$(c)/hold.tsv)
$(R)/relfull-hold.res: bench/reliability/judge.tcl $(REL_F_HOLD)
	$(call rel_judge,hold,$@,$(dir $(REL_F_HOLD)))
$(R)/relfull-steps.res: bench/reliability/judge.tcl $(RD)/f-hold-ff/hold.tsv $(RD)/f-hold-fine/hold.tsv
	$(call rel_judge,steps,$@,$(RD)/f-hold-ff $(RD)/f-hold-fine)
$(R)/relfull-mc.res: bench/reliability/judge.tcl $(RD)/f-mch/hold.tsv $(RD)/f-mcs/share.tsv
	$(call rel_judge,mc,$@,$(RD)/f-mch/hold.tsv $(RD)/f-mcs/share.tsv)
$(R)/relfull-noise.res: bench/reliability/judge.tcl $(RD)/f-noise-tt/noise.tsv $(RD)/f-noise-ss/noise.tsv
	$(call rel_judge,noise,$@,$(RD)/f-noise-tt $(RD)/f-noise-ss)
REL_FULL := $(R)/relfull-hold.res $(R)/relfull-steps.res $(R)/relfull-mc.res $(R)/relfull-noise.res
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
