# Datasheets (issue 10, "for users"): one docs/cells/<cell>.md per library cell with its layout PNG, function,
# pins, size, Liberty figures at three corners and the checks it passed (scripts/datasheet/). `make datasheets`
# writes them to build/datasheets/; `make datasheets-update` copies them to docs/cells/ (after a full `make test`,
# so their checks part reads fresh results). In `make test`: datasheets-views compares the committed ones with
# the regenerated ones above their "## Checks" heading and their PNGs; datasheets-damage shows a changed figure,
# a missing datasheet and a stray one are caught.
DS_DIR  := $(B)/datasheets
DS_SRC  := scripts/datasheet/datasheet.py scripts/datasheet/liberty.py scripts/datasheet/lef.py scripts/datasheet/render.py \
           views/voltdom.lef $(wildcard views/voltdom__*.lib) $(foreach c,$(FOLDERS),cells/$(c)/cell.md cells/$(c)/$(c).v $(B)/gds/$(c).gds)
.PHONY: datasheets datasheets-update
# regenerated each time asked: the checks part reads build/results as it is now
datasheets: $(DS_SRC)
	@mkdir -p $(DS_DIR)/png
	@klayout -zz -r scripts/datasheet/render.py -rd gds=$(B)/gds -rd out=$(DS_DIR)/png -rd cells="$(FOLDERS)" >$(DS_DIR)/render.log 2>&1 \
	 || { tail -3 $(DS_DIR)/render.log; exit 1; }
	@python3 scripts/datasheet/datasheet.py $(DS_DIR) $(R) $(FOLDERS)
datasheets-update: datasheets
	@mkdir -p docs/cells; for c in $(FOLDERS); do cp $(DS_DIR)/$$c.md $(DS_DIR)/png/$$c.png docs/cells/; done
	@echo "docs/cells: $(words $(FOLDERS)) datasheets updated"
$(R)/datasheets-views.res: $(DS_SRC) scripts/datasheet/compare.sh $(wildcard docs/cells/*)
	@mkdir -p $(R); rm -rf $(DS_DIR); $(MAKE) --no-print-directory datasheets >$(B)/log/datasheets.log 2>&1 \
	 && scripts/datasheet/compare.sh datasheets-views docs/cells $(DS_DIR) $(FOLDERS) >$@ \
	 || echo "FAIL datasheets-views the generator failed ($(B)/log/datasheets.log)" >$@
# damage: a copy of docs/cells with one Liberty figure changed, one datasheet removed and one stray file added
$(R)/datasheets-damage.res: $(R)/datasheets-views.res scripts/datasheet/compare.sh
	@d=$(B)/damage/datasheets; rm -rf $$d; mkdir -p $$d; cp docs/cells/* $$d/ 2>/dev/null; \
	 first=$(firstword $(FOLDERS)); last=$(lastword $(FOLDERS)); \
	 sed -i '0,/^| area (um2) | [0-9.]*/s//| area (um2) | 999/' $$d/$$first.md; rm -f $$d/$$last.md; cp $$d/$$first.md $$d/voltdom__stray_1.md; \
	 a=$$(scripts/datasheet/compare.sh datasheets-damage $$d $(DS_DIR) $(FOLDERS)); \
	 case "$$a" in FAIL*"$$first.md differs"*"$$last.md missing"*"voltdom__stray_1.md is not a library cell"*) \
	   echo "PASS datasheets-damage caught: $${a#FAIL datasheets-damage }";; \
	   *) echo "FAIL datasheets-damage not caught: '$$a'";; esac >$@
EXTRA_RES += $(R)/datasheets-views.res $(R)/datasheets-damage.res
