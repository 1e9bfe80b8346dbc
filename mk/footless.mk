# Footless variants (issue 11, item 2): every dynamic cell (voltdom__xc*, voltdom__sr*) built with FOOTED=0 by a
# sub-make into its own build directory $(B)/variants/footless/ (so the footed build is not touched) and checked
# there: Magic drc(full) and the kit deck (tap|cell|tap), LVS against cells/<cell>/<cell>.footless.spice (the
# Makefile's lvs_sch picks it when FOOTED=0), and the tt function bench (bench/domino/domino_bench.tcl func).
# One result file per cell, $(R)/footless-<cell>.res, four lines. damage-footless-lvs: the footless layouts against
# their footed schematics must fail LVS (what happened before the footless schematics existed).
FL_B     := $(B)/variants/footless
FL_CELLS := $(filter voltdom__xc% voltdom__sr%,$(FOLDERS))
FL_RES   := $(foreach c,$(FL_CELLS),$(R)/footless-$(c).res) $(R)/damage-footless-lvs.res
FL_SUB   := $(foreach c,$(FL_CELLS),$(foreach k,drc_magic drc_klayout lvs,$(FL_B)/results/$(k)-$(c).res))

# (FORCE: the sub-make decides what is out of date in the variant directory; these files only collect its results)
$(FL_RES) &: FORCE | $(STAMP)
	@mkdir -p $(R) $(FL_B)/log; t=$$(date +%s); rm -f $(FL_SUB); \
	 $(MAKE) --no-print-directory B=$(FL_B) FOOTED=0 $(FL_SUB) $(foreach c,$(FL_CELLS),$(FL_B)/spice/$(c).pex.spice) >$(FL_B)/log/make.log 2>&1 \
	   || echo "sub-make failed ($(FL_B)/log/make.log)" >$(FL_B)/log/why; \
	 rm -rf $(FL_B)/bench; VD_FOOTED=0 tclsh bench/domino/domino_bench.tcl func tt 1.80 25 $(FL_B)/bench \
	   $(foreach c,$(FL_CELLS),$(FL_B)/spice/$(c).pex.spice) >$(FL_B)/log/func-tt.log 2>&1; \
	 for c in $(FL_CELLS); do \
	   { for k in drc_magic drc_klayout lvs; do \
	       sed -n "s/^\(PASS\|FAIL\) $$k /\1 footless-$$k /p" $(FL_B)/results/$$k-$$c.res 2>/dev/null | grep . \
	         || echo "FAIL footless-$$k $$c no result ($(FL_B)/log/make.log)"; done; \
	     grep -h "^[A-Z]* func-$$c-tt " $(FL_B)/bench/*.res 2>/dev/null | sed 's/^\([A-Z]*\) func-/\1 footless-func-/' | grep . \
	       || echo "FAIL footless-func $$c no function result ($(FL_B)/log/func-tt.log)"; } >$(R)/footless-$$c.res; \
	 done; \
	 for c in $(FL_CELLS); do \
	   d=$(FL_B)/damage; mkdir -p $$d/spice; cp $(FL_B)/spice/$$c.lvs.spice $$d/spice/ 2>/dev/null; \
	   BUILD=$$d scripts/check.sh lvs $$c cells/$$c/$$c.spice; \
	   if grep -q '^FAIL' $$d/results/lvs-$$c.res; then echo "PASS damage-footless-lvs $$c footless layout against the footed schematic fails: $$(cut -d' ' -f4- $$d/results/lvs-$$c.res)"; \
	   else echo "FAIL damage-footless-lvs $$c footless layout against the footed schematic passed LVS"; fi; \
	 done >$(R)/damage-footless-lvs.res; \
	 scripts/progress.sh footless 1 $$t footless variants $(words $(FL_CELLS)) cells

.PHONY: footless
footless: $(FL_RES)
	@cat $^
EXTRA_RES += $(FL_RES)
