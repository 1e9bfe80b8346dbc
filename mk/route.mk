# Routing tests (issue 9, item 4): netlists placed and routed by OpenROAD on voltdom rows with the generic
# flow scripts/block_flow.tcl (signals met1-met5), each checked like the showcase by scripts/block_run.sh:
# 0 DRT-0073, 0 detailed-route violations, every multi-pin net wired, Magic-merged GDS clean in Magic and
# the kit deck, LVS against the routed netlist, and the KLayout merge of the routed DEF with the cells' own
# GDS clean in the kit deck. Blocks: the xc_chain and sr_chain hand netlists (macros/*/voltdom__*.spice,
# turned into Verilog by scripts/spice2v.py) and random netlists of scripts/gen_random_block.py, two seeds
# at 40 % and 60 % utilization. Each block is one make target, so they run side by side under make -j.
ROUTE_SEEDS := 1 2
ROUTE_UTILS := 40 60
# copies of every library cell in a random netlist: 5 while the library had 9 logic cells (45 instances); with 25 the
# blocks of 5 copies took 470-4600 s each in the detailed router on a loaded machine, so every cell now comes twice
ROUTE_COPIES := 2
ROUTE_CHAINS := xc_chain sr_chain
ROUTE_RANDOM := $(foreach s,$(ROUTE_SEEDS),$(foreach u,$(ROUTE_UTILS),random_s$(s)_u$(u)))
# blocks with a hand-written netlist of their own: blocks/<b>/voltdom_<b>.v (xcd_route: the multiplier's dual-rail XC gates)
ROUTE_OWN := $(patsubst blocks/%/,%,$(dir $(wildcard blocks/*/voltdom_*.v)))
ROUTE_BLOCKS := $(ROUTE_CHAINS) $(ROUTE_RANDOM) $(ROUTE_OWN)
ROUTE_CHECKS := routed taps drc_magic drc_klayout lvs drc_merge
ROUTE_DEPS := scripts/block_run.sh scripts/block_flow.tcl scripts/block_power.tcl scripts/block_stats.tcl scripts/block_magic.tcl scripts/block_lvs.sh \
              scripts/def_merge.py scripts/drc_klayout.sh scripts/schematic.tcl views/voltdom.tlef $(B)/lef/voltdom.lef $(LIB_GDS) \
              $(foreach c,$(FOLDERS),$(B)/mag/$(c).mag cells/$(c)/$(c).spice) tech/rules.tcl tech/domino.tcl

.PHONY: route
$(B)/route/%.v: macros/$$*/voltdom__$$*.spice scripts/spice2v.py views/voltdom.lef
	@mkdir -p $(@D); scripts/spice2v.py $< $@
# random netlists: seed and utilization from the block name (random_s<seed>_u<util>)
$(B)/route/random_s%.v: scripts/gen_random_block.py views/voltdom.lef
	@mkdir -p $(@D); scripts/gen_random_block.py views/voltdom.lef $* $@ $(ROUTE_COPIES) voltdom_random_s$*

define route_rule
$(foreach k,$(ROUTE_CHECKS),$(R)/route-$(1)-$(k).res) &: $(2) $(ROUTE_DEPS)
	@mkdir -p $(R) $(B)/log; NETLIST=$(2) TOP=$(3) UTIL=$(4) scripts/block_run.sh $(1) >$(B)/log/route-$(1).log 2>&1 \
	 || echo "FAIL route-$(1)-routed scripts/block_run.sh exited non-zero ($(B)/log/route-$(1).log)" >$(R)/route-$(1)-routed.res
endef
$(foreach c,$(ROUTE_CHAINS),$(eval $(call route_rule,$(c),$(B)/route/$(c).v,voltdom__$(c),40)))
$(foreach s,$(ROUTE_SEEDS),$(foreach u,$(ROUTE_UTILS),$(eval $(call route_rule,random_s$(s)_u$(u),$(B)/route/random_s$(s).v,voltdom_random_s$(s),$(u)))))
$(foreach b,$(ROUTE_OWN),$(eval $(call route_rule,$(b),blocks/$(b)/voltdom_$(b).v,voltdom_$(b),40)))

ROUTE_RES := $(foreach b,$(ROUTE_BLOCKS),$(foreach k,$(ROUTE_CHECKS),$(R)/route-$(b)-$(k).res))
route: $(ROUTE_RES)
	@cat $^ | grep '^[A-Z]' || true
EXTRA_RES += $(ROUTE_RES)
