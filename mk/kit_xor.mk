# issue 5: no library cell may equal a kit cell (sky130_fd_sc_hd, sky130_fd_sc_hdll from $PDK_ROOT);
# KLayout XOR of diff, tap, poly, li1, met1 over our cell's area, aligned at the lower-left corner and at
# the VGND rail centre line (docs/kit_xor.md). kit-xor.res: one line per library cell;
# kit-xor-bite.res: the check's own tests on copies generated into $(B)/kit_xor (never committed).
KIT_XOR_PY   ?= python3
KIT_XOR_BITE := $(B)/gds/voltdom__xcnand4_1.gds $(B)/gds/voltdom__tap_1.gds
EXTRA_RES += $(R)/kit-xor.res $(R)/kit-xor-bite.res

$(R)/kit-xor.res: scripts/kit_xor.py $(foreach c,$(FOLDERS),$(B)/gds/$(c).gds)
	@mkdir -p $(R) $(B)/log
	@t=$$(date +%s); $(KIT_XOR_PY) scripts/kit_xor.py check --out $@.tmp $(foreach c,$(FOLDERS),$(B)/gds/$(c).gds) >$(B)/log/kit-xor.log 2>&1 \
	 && mv $@.tmp $@ || { rm -f $@.tmp; echo "FAIL kit-xor script error ($(B)/log/kit-xor.log)" >$@; }; \
	 scripts/progress.sh kit-xor 2 $$t kit-xor check
$(R)/kit-xor-bite.res: scripts/kit_xor.py $(KIT_XOR_BITE)
	@mkdir -p $(R) $(B)/log; rm -rf $(B)/kit_xor
	@t=$$(date +%s); $(KIT_XOR_PY) scripts/kit_xor.py bite --work $(B)/kit_xor --out $@.tmp $(addprefix --ours ,$(KIT_XOR_BITE)) >$(B)/log/kit-xor-bite.log 2>&1 \
	 && mv $@.tmp $@ || { rm -f $@.tmp; echo "FAIL kit-xor-bite script error ($(B)/log/kit-xor-bite.log)" >$@; }; \
	 scripts/progress.sh kit-xor 2 $$t kit-xor bite
kit-xor: $(R)/kit-xor.res $(R)/kit-xor-bite.res
	@cat $^
.PHONY: kit-xor
