# The 4x4 Wallace multiplier (issue 13, macros/wallace4/README.md): the hand-written structure flattened per style
# (macros/wallace4/flat.py), placed and routed by OpenROAD on our rows (scripts/block_run.sh, scripts/block_flow.tcl)
# with the route checks route-wallace4_<s>-{routed,taps,drc_magic,drc_klayout,lvs,drc_merge}.res, then on its
# extraction with parasitics the products at tt 1.80 V 25 C and ss 1.60 V 100 C at the measuring clock (one ngspice
# session per corner): make test W4_TEST_N operand words (mult-products-or-<s>-<corner>.res), make all 256
# (multfull-products-or-<s>-<corner>.res, target wallace4-full).
# The Tcl tiling (macros/wallace4/wallace4.tcl, lib/tile_mult.tcl, rules mult-tile-* below) places the cells but its
# router does not route the 126-cell netlist: not in the results, a row in UNMET.md.
# Damage (mult-damage-<s>.res): the sum rails of f2 (f2s, f2s_n) exchanged at the gates they feed must fail LVS (the
# routed netlist) and the product check (the extracted netlist, tt).
# Styles: sr; xc once macros/wallace4/xc.v exists (the XC XOR2/XOR3 are not drawn, UNMET.md).
W4_STYLES := sr $(if $(and $(wildcard macros/wallace4/xc.v),$(wildcard cells/voltdom__xcd*/layout.tcl)),xc)
# measuring clock 10 ns at tt (5 ns evaluation; at 5 ns the ripple carry missed the phase: 6 of 48 words wrong), 20 ns at ss
W4_T      := $(or $(PERIOD),10e-9)
W4_TSS    := $(or $(SS_PERIOD),$(shell awk "BEGIN{print 2*$(W4_T)}"))
W4_SWAP   := f2s f2s_n
# make test: W4_TEST_N operand words (a fixed permutation spread over A and B, products.tcl); make: all 256
W4_TEST_N ?= 16
# the damaged copy's product run: exchanging f2's sum rails inverts the weight-2 sum in every evaluation, so every word
# is wrong (48 of 48 measured, docs/multiplier.md) and 4 words show the check catches it
W4_DMG_N ?= 4
# placement utilization of the OpenROAD implementation (at 50 % the detailed router took 1250 s)
W4_UTIL ?= 35
W4_CELLS_V = $(foreach c,$(FOLDERS),cells/$(c)/$(c).v)
W4_SRC    := macros/wallace4/flat.py macros/wallace4/wallace4.v
W4_ENV    := BUILD=$(B) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK)
# what a routed block depends on (as ROUTE_DEPS of mk/route.mk, which is read after this file)
W4_OR_DEPS := scripts/block_run.sh scripts/block_flow.tcl scripts/block_power.tcl scripts/block_stats.tcl scripts/block_magic.tcl \
                scripts/block_lvs.sh scripts/def_merge.py scripts/drc_klayout.sh scripts/schematic.tcl views/voltdom.tlef $(B)/lef/voltdom.lef \
                $(foreach c,$(FOLDERS),$(B)/gds/$(c).gds $(B)/mag/$(c).mag cells/$(c)/$(c).spice) tech/rules.tcl tech/domino.tcl

# flat netlists of the hand-written structure
$(B)/wallace4/wallace4_%.v $(B)/wallace4/wallace4_%.spice &: $(W4_SRC) macros/wallace4/%.v $$(W4_CELLS_V)
	@mkdir -p $(B)/wallace4; macros/wallace4/flat.py $* $(B)/wallace4/wallace4_$*.v $(B)/wallace4/wallace4_$*.spice >/dev/null

# --- tile: the Tcl tiling, checked by tests/macro_check.sh from a folder of its own under $(B)/wallace4/tile ---
$(R)/mult-tile-%.res: $(B)/wallace4/wallace4_%.spice macros/wallace4/wallace4.tcl lib/tile_mult.tcl lib/tile.tcl scripts/build_macro.tcl \
                      tests/macro_check.sh $(foreach c,$(FOLDERS),$(B)/mag/$(c).mag $(B)/lef/$(c).lef) | $(STAMP)
	@mkdir -p $(R) $(B)/wallace4/tile/wallace4_$*; d=$(B)/wallace4/tile/wallace4_$*; t=$$(date +%s); \
	 printf 'set cellname voltdom__wallace4_$*\nset style $*\nsource $(TOP)/macros/wallace4/wallace4.tcl\n' >$$d/macro.tcl; \
	 cp $< $$d/voltdom__wallace4_$*.spice; awk '/^X/{print $$NF}' $< | sort -u >$$d/cells; \
	 $(W4_ENV) MACROS_DIR=$(B)/wallace4/tile tests/macro_check.sh wallace4_$* >/dev/null 2>&1 || true; \
	 if [ -s $(R)/macro-wallace4_$*.res ]; then sed 's/macro-wallace4_$*/mult-tile-$*/' $(R)/macro-wallace4_$*.res >$@; rm -f $(R)/macro-wallace4_$*.res; \
	 else echo "FAIL mult-tile-$* tests/macro_check.sh gave no result" >$@; fi; \
	 scripts/progress.sh mult 1 $$t mult tile $*
$(R)/abut-mult-tile-%.res: $(R)/mult-tile-%.res scripts/signoff_merge.py scripts/abut_check.sh
	@$(W4_ENV) CELLS="$(FOLDERS)" scripts/abut_check.sh signoff mult-tile-$* $(B)/macros/voltdom__wallace4_$*.gds voltdom__wallace4_$*
$(B)/macros/voltdom__wallace4_%.pex.spice: $(R)/mult-tile-%.res ;

# --- or: OpenROAD on our rows (the route checks of mk/route.mk), then the extraction with parasitics ---
W4_OR_CHECKS := routed taps drc_magic drc_klayout lvs drc_merge
define w4_or_rule
$(foreach k,$(W4_OR_CHECKS),$(R)/route-wallace4_$(1)-$(k).res) $(B)/block/wallace4_$(1)/magic/voltdom__wallace4_$(1).pex.spice &: \
        $(B)/wallace4/wallace4_$(1).v macros/wallace4/pex_block.tcl $(W4_OR_DEPS)
	@mkdir -p $(R) $(B)/log; t=$$$$(date +%s); \
	 NETLIST=$(B)/wallace4/wallace4_$(1).v TOP=voltdom__wallace4_$(1) UTIL=$(W4_UTIL) scripts/block_run.sh wallace4_$(1) >$(B)/log/route-wallace4_$(1).log 2>&1 \
	 || echo "FAIL route-wallace4_$(1)-routed scripts/block_run.sh exited non-zero ($(B)/log/route-wallace4_$(1).log)" >$(R)/route-wallace4_$(1)-routed.res; \
	 OUT=$(B)/block/wallace4_$(1)/magic TOP=voltdom__wallace4_$(1) $(MAGIC) macros/wallace4/pex_block.tcl >$(B)/log/pex-wallace4_$(1).log 2>&1; \
	 touch $(B)/block/wallace4_$(1)/magic/voltdom__wallace4_$(1).pex.spice; scripts/progress.sh mult 1 $$$$t mult openroad $(1)
endef
$(foreach s,$(W4_STYLES),$(eval $(call w4_or_rule,$(s))))

# --- 256 products: impl tile|or, corner tt|ss ---
w4_net = $(if $(filter tile,$(1)),$(B)/macros/voltdom__wallace4_$(2).pex.spice,$(B)/block/wallace4_$(2)/magic/voltdom__wallace4_$(2).pex.spice)
# $(1) impl, $(2) style, $(3) corner, $(4) vdd, $(5) temp, $(6) period, $(7) result prefix, $(8) words (PROD_N)
define w4_prod_rule
$(R)/$(7)-$(1)-$(2)-$(3).res: $(call w4_net,$(1),$(2)) macros/wallace4/products.tcl
	@mkdir -p $(R); t=$$$$(date +%s); PROD_N=$(8) tclsh macros/wallace4/products.tcl $(3) $(4) $(5) $(6) $(B)/wallace4/$(7)-$(1)-$(2)-$(3) $$< $(1)-$(2)-$(3) >/dev/null 2>&1; \
	 cat $(B)/wallace4/$(7)-$(1)-$(2)-$(3)/products.res >$$@ 2>/dev/null || echo "FAIL products-$(1)-$(2)-$(3) bench did not run" >$$@; scripts/progress.sh mult 1 $$$$t mult products $(1) $(2) $(3) $(8) words
endef
$(foreach s,$(W4_STYLES),$(foreach c,tt:1.80:25:$(W4_T) ss:1.60:100:$(W4_TSS),$(eval $(call w4_prod_rule,or,$(s),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),$(word 3,$(subst :, ,$(c))),$(word 4,$(subst :, ,$(c))),mult-products,$(W4_TEST_N))) \
  $(eval $(call w4_prod_rule,or,$(s),$(word 1,$(subst :, ,$(c))),$(word 2,$(subst :, ,$(c))),$(word 3,$(subst :, ,$(c))),$(word 4,$(subst :, ,$(c))),multfull-products,256))))

# --- damage: the f2 sum rails exchanged at the gates they feed ---
$(R)/mult-damage-%.res: $(R)/route-wallace4_%-lvs.res $(B)/block/wallace4_$$*/magic/voltdom__wallace4_$$*.pex.spice $(B)/wallace4/wallace4_%.spice \
                        macros/wallace4/swap.py macros/wallace4/products.tcl scripts/block_lvs.sh
	@mkdir -p $(R) $(B)/wallace4/damage-$*; d=$(B)/wallace4/damage-$*; b=$(B)/block/wallace4_$*; t=$$(date +%s); \
	 python3 macros/wallace4/swap.py --verilog $$b/voltdom__wallace4_$*.v $(W4_SWAP) $$d/routed.v >$$d/swap.log 2>&1; \
	 l=$$(scripts/block_lvs.sh $$b/magic/voltdom__wallace4_$*.lvs.spice $$d/routed.v voltdom__wallace4_$* $$d/lvs 2>&1); \
	 python3 macros/wallace4/swap.py $(B)/wallace4/wallace4_$*.spice $$b/magic/voltdom__wallace4_$*.pex.spice $(W4_SWAP) $$d/pex.spice >>$$d/swap.log 2>&1; \
	 PROD_N=$(W4_DMG_N) tclsh macros/wallace4/products.tcl tt 1.80 25 $(W4_T) $$d/prod $$d/pex.spice damage-$*-tt >/dev/null 2>&1; \
	 p=$$(cat $$d/prod/products.res 2>/dev/null); \
	 case "$$l" in match*) lv=0;; "netlists differ"*) lv=1;; *) lv=2;; esac; \
	 case "$$p" in "FAIL products-damage-$*-tt "*of*) pv=1;; PASS*) pv=0;; *) pv=2;; esac; \
	 if [ $$lv = 1 ] && [ $$pv = 1 ] && grep -q '^PASS' $(R)/route-wallace4_$*-lvs.res; then \
	   echo "PASS mult-damage-$* $(W4_SWAP) exchanged at the gates they feed ($$(tr '\n' ' ' <$$d/swap.log)): LVS $$l; products: $${p#FAIL }"; \
	 else echo "FAIL mult-damage-$* the copy with $(W4_SWAP) exchanged was not caught by both checks (LVS: $$l; products: $$p)"; fi >$@; \
	 scripts/progress.sh mult 1 $$t mult damage $*

# The Tcl tiling (mult-tile-*) is not in the results: its router does not route the 126-cell netlist yet (UNMET.md).
W4_RES := $(foreach s,$(W4_STYLES),$(foreach k,$(W4_OR_CHECKS),$(R)/route-wallace4_$(s)-$(k).res) \
              $(foreach c,tt ss,$(R)/mult-products-or-$(s)-$(c).res) $(R)/mult-damage-$(s).res)
W4_FULL := $(foreach s,$(W4_STYLES),$(foreach c,tt ss,$(R)/multfull-products-or-$(s)-$(c).res))
EXTRA_RES += $(W4_RES)
.PHONY: wallace4 wallace4-full
wallace4: $(W4_RES)
	@cat $^
wallace4-full: $(W4_FULL)
	@cat $^
all: wallace4 wallace4-full

# --- the multiplier bench (bench/mult, docs/multiplier_kit.md) on the OpenROAD implementation beside the kit's hand
#     multiplier (the ratios' reference), both at the domino's measuring clock (W4_T at tt, W4_TSS at ss; the kit
#     tables of `make mult` use 4 / 8 ns, where the domino tree has not settled): random (W4_BENCH_NRAND LFSR pairs)
#     and worst words, one ngspice session per corner and implementation; `make wallace4-bench` writes
#     $(B)/wallace4/bench/multiplier.{md,csv,svg}. Area: the netlist's cells without taps, fill and decap (as the kit
#     blocks'), and the routed die.
W4_BENCH_NRAND ?= 32
W4B := $(B)/wallace4/bench
$(W4B)/%/probes.txt $(W4B)/%/area.txt &: $(R)/route-wallace4_%-routed.res bench/mult/netnames.py
	@mkdir -p $(W4B)/$*; b=$(B)/block/wallace4_$*; python3 bench/mult/netnames.py probes $$b/voltdom__wallace4_$*.v $(W4B)/$*/probes.txt; \
	 awk -v lef=$(B)/lef/voltdom.lef 'BEGIN { while ((getline l < lef) > 0) { split(l, w, " "); \
	     if (w[1] == "MACRO") m = w[2]; if (w[1] == "SIZE" && m != "") { a[m] = w[2] * w[4]; m = "" } } } \
	   $$1 ~ /^voltdom__/ && $$1 !~ /__(tap|fill|decap)_/ { s += a[$$1]; n++ } \
	   END { printf "cells %d\ncells_um2 %.2f\n", n, s }' $$b/voltdom__wallace4_$*.v >$(W4B)/$*/area.txt; \
	 awk '$$1=="UNITS"{u=$$4} $$1=="DIEAREA"{printf "box_um2 %.2f\n", ($$7-$$3)*($$8-$$4)/u/u}' $$b/voltdom__wallace4_$*.def >>$(W4B)/$*/area.txt
w4b_line = $(if $(filter kit_hand,$(1)),kit_hand|$(B)/mult_kit/hand/mult_kit_hand.pex.spice|$(B)/mult_kit/hand/probes.txt|$(B)/mult_kit/hand/area.txt|rise|0.5,wallace4_$(1)|$(B)/block/wallace4_$(1)/magic/voltdom__wallace4_$(1).pex.spice|$(W4B)/$(1)/probes.txt|$(W4B)/$(1)/area.txt|fall|0.5)
w4b_deps = $(if $(filter kit_hand,$(1)),$(R)/mult_kit-hand.res,$(W4B)/$(1)/probes.txt $(B)/block/wallace4_$(1)/magic/voltdom__wallace4_$(1).pex.spice)
define w4_bench_rule
$(W4B)/$(2)/$(3)/results.json: bench/mult/mult_bench.py $(call w4b_deps,$(3))
	@mkdir -p $$(@D); t=$$$$(date +%s); printf '%s\n' "$(subst |, ,$(call w4b_line,$(3)))" >$$(@D)/impls.txt; \
	 BUILD=$(B) $(ENERGY_FAST) NRAND=$(W4_BENCH_NRAND) PERIOD=$(4) python3 bench/mult/mult_bench.py session $(2) $$(@D) $$(@D)/impls.txt random,worst >$$(@D)/bench.log 2>&1; \
	 scripts/progress.sh wallace4-bench $(words $(W4_BENCH_SESS)) $$$$t wallace4-bench $(2) $(3) "$$$$(tail -1 $$(@D)/bench.log)"
endef
W4_BENCH_IMPLS := kit_hand $(W4_STYLES)
W4_BENCH_SESS := $(foreach c,tt ss,$(foreach i,$(W4_BENCH_IMPLS),$(W4B)/$(c)/$(i)))
$(foreach i,$(W4_BENCH_IMPLS),$(eval $(call w4_bench_rule,,tt,$(i),$(W4_T))) $(eval $(call w4_bench_rule,,ss,$(i),$(W4_TSS))))
.PHONY: wallace4-bench
wallace4-bench: $(addsuffix /results.json,$(W4_BENCH_SESS)) bench/mult/report.py
	@python3 bench/mult/report.py $(W4B) $(W4_BENCH_SESS) >$(W4B)/report.log 2>&1 || grep ^FAIL $(W4B)/multiplier.res; \
	 sed -n '/^## /,$$p' $(W4B)/multiplier.md
all: wallace4-bench
