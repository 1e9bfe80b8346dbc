# Views and the showcase block (issue 5): Verilog view, LEF pin check and its damage test, tech LEF site,
# the OpenROAD-routed block with Magic DRC, KLayout, LVS and its damage test. See docs/block.md.
LIB_V      := $(foreach c,$(FOLDERS),cells/$(c)/$(c).v)
LIB_GDS    := $(foreach c,$(FOLDERS),$(B)/gds/$(c).gds)
BLOCK_RES  := $(foreach k,routed taps cells drc_magic drc_klayout lvs drc_merge,$(R)/block-$(k).res)

.PHONY: verilog verilog-update block
# --- Verilog view: every library cell's model in one file ---
$(B)/views/voltdom.v: scripts/block_verilog.sh $(LIB_V)
	@mkdir -p $(@D); scripts/block_verilog.sh $@ $(FOLDERS)
verilog: $(B)/views/voltdom.v
verilog-update: $(B)/views/voltdom.v
	cp $< views/voltdom.v
$(R)/verilog-views.res: $(B)/views/voltdom.v views/voltdom.v
	@mkdir -p $(R); \
	 if [ ! -f views/voltdom.v ]; then echo "FAIL verilog-views views/voltdom.v missing (run make verilog-update)"; \
	 elif ! cmp -s $< views/voltdom.v; then echo "FAIL verilog-views views/voltdom.v differs from the regenerated $< (run make verilog-update)"; \
	 elif ! iverilog -o $(B)/views/voltdom.vvp views/voltdom.v >$(B)/views/iverilog.log 2>&1; then echo "FAIL verilog-views iverilog: $$(head -1 $(B)/views/iverilog.log)"; \
	 else echo "PASS verilog-views views/voltdom.v equals the regenerated file, $$(grep -c '^module ' views/voltdom.v) modules, iverilog compiles it"; fi >$@

# --- LEF pins on the cells' real shapes (committed LEF against the built GDS), and the check's damage test ---
$(R)/lef-pins.res: views/voltdom.lef scripts/lef_pins.py $(LIB_GDS)
	@mkdir -p $(R); klayout -b -r scripts/lef_pins.py -rd lef=$(abspath views/voltdom.lef) -rd gds=$(B)/gds -rd out=$@ -rd name=lef-pins >/dev/null 2>&1 \
	 || echo "FAIL lef-pins klayout did not run scripts/lef_pins.py" >$@
$(R)/lef-pins-damage.res: views/voltdom.lef scripts/lef_pins.py scripts/lef_pins_damage.sh $(LIB_GDS)
	@mkdir -p $(R); scripts/lef_pins_damage.sh $(abspath views/voltdom.lef) $(B)/gds $(B)/damage/lef_pins >$@
# the tech LEF's site is the row of tech/rules.tcl
$(R)/lef-tlef.res: views/voltdom.tlef tech/rules.tcl
	@mkdir -p $(R); want=$$(printf 'source tech/rules.tcl\nputs "[dict get $$vd::row site_name] [format %%.3f [dict get $$vd::row site_width]] [format %%.3f [dict get $$vd::row height]]"\n' | tclsh); \
	 got=$$(awk '/^SITE /{s=$$2} s&&$$1=="SIZE"{printf "%s %.3f %.3f", s, $$2, $$4; exit}' views/voltdom.tlef); \
	 if [ "$$want" = "$$got" ]; then echo "PASS lef-tlef views/voltdom.tlef site $$got as tech/rules.tcl"; \
	 else echo "FAIL lef-tlef views/voltdom.tlef site '$$got', tech/rules.tcl wants '$$want'"; fi >$@

# --- the showcase block: OpenROAD place and route, Magic DRC, KLayout, LVS (one run writes all six) ---
BLOCK_DEPS := $(filter-out %.sdc %/sta.tcl,$(wildcard blocks/showcase/*)) views/voltdom.tlef $(B)/lef/voltdom.lef $(LIB_GDS) \
              $(foreach c,$(FOLDERS),$(B)/mag/$(c).mag cells/$(c)/$(c).spice) tech/rules.tcl tech/domino.tcl \
              scripts/block_run.sh scripts/block_magic.tcl scripts/block_lvs.sh scripts/schematic.tcl scripts/drc_klayout.sh \
              scripts/block_stats.tcl scripts/def_merge.py
$(BLOCK_RES) &: $(BLOCK_DEPS)
	@mkdir -p $(R) $(B)/log; scripts/block_run.sh showcase >$(B)/log/block-showcase.log 2>&1 \
	 || echo "FAIL block-routed scripts/block_run.sh exited non-zero ($(B)/log/block-showcase.log)" >$(R)/block-routed.res
$(R)/block-damage.res: $(BLOCK_RES) scripts/block_damage.sh scripts/def_merge.py
	@scripts/block_damage.sh showcase >$(B)/log/block-damage.log 2>&1 \
	 || echo "FAIL block-damage scripts/block_damage.sh exited non-zero" >$@
block: $(BLOCK_RES) $(R)/block-damage.res
	@cat $^ | grep -v '^$$' | grep '^[A-Z]' || true

EXTRA_RES += $(R)/verilog-views.res $(R)/lef-pins.res $(R)/lef-pins-damage.res $(R)/lef-tlef.res $(BLOCK_RES) $(R)/block-damage.res

# --- static timing of the routed block: OpenSTA, every Liberty view, blocks/showcase/showcase.sdc, and a
#     0.4 ns-period copy of the SDC that must fail (block-sta-damage); scripts/block_sta.sh, docs/block.md ---
$(R)/block-sta.res: $(R)/block-routed.res blocks/showcase/showcase.sdc blocks/showcase/sta.tcl scripts/block_sta.sh \
                    views/voltdom__tt_025C_1v80.lib views/voltdom__ss_100C_1v60.lib views/voltdom__ff_n40C_1v95.lib
	@mkdir -p $(R); BUILD=$(B) scripts/block_sta.sh views/voltdom__tt_025C_1v80.lib views/voltdom__ss_100C_1v60.lib \
	   views/voltdom__ff_n40C_1v95.lib >$@.tmp 2>$(B)/log/block-sta.log && mv $@.tmp $@ \
	 || { rm -f $@.tmp; echo "FAIL block-sta scripts/block_sta.sh exited non-zero ($(B)/log/block-sta.log)" >$@; }
block: $(R)/block-sta.res
EXTRA_RES += $(R)/block-sta.res
