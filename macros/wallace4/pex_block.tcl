# The routed block's flat netlist with parasitic capacitances, from the extraction scripts/block_magic.tcl left in
# OUT/ext (flat_lvs_netlist): ext2spice with cthresh 0 on the same .ext files. Writes OUT/TOP.pex.spice.
# env: OUT (block folder), TOP (block module)
set out $env(OUT); set top $env(TOP)
cd $out/ext
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p $out/ext -o $out/$top.pex.spice ${top}_flat
quit -noprompt
