#!/bin/sh
# netgen LVS of a routed block: Magic's flat extraction against the block's gate netlist (OpenROAD's
# write_verilog -include_pwr_gnd) with the voltdom cell schematics (cells/*/*.spice, size placeholders
# filled by scripts/schematic.tcl). Prints one line: "match <devices>" or the reason it failed.
# Usage: block_lvs.sh layout.lvs.spice block.v top outdir
#   env CELL_SPICE: a cell library's spice to use instead of the voltdom schematics (the kit-cell multipliers,
#   blocks/mult_kit, read the kit's sky130_fd_sc_hd.spice from PDK_ROOT)
set -e
lay=$1 ver=$2 top=$3 out=$4
here=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
raw=$out/cells.raw.spice sch=$out/cells.spice lo=$out/$top.lvs.out
: >"$raw"
if [ -n "$CELL_SPICE" ]; then sch=$CELL_SPICE
else
    for f in "$here"/cells/*/layout.tcl; do c=$(basename "$(dirname "$f")"); cat "$here/cells/$c/$c.spice" >>"$raw"; done
    tclsh "$here/scripts/schematic.tcl" "$raw" "$sch"
fi
cat >"$out/lvs.tcl" <<EOT
set lay [readnet spice $lay]
set sch [readnet spice $sch]
readnet verilog $ver \$sch
lvs "\$lay ${top}_flat" "\$sch $top" $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl $lo
EOT
rm -f "$lo"
netgen -batch source "$out/lvs.tcl" >"$out/lvs.log" 2>&1 || true
ndev=$(grep -c '^X' "$lay")
if ! grep -q "Circuits match uniquely" "$lo" 2>/dev/null; then echo "netlists differ (see $lo)"
elif grep -qi "property errors" "$lo"; then echo "property errors (see $lo)"
elif grep -q "Cells have no pins\|pin.*mismatch\|Top level cell failed pin matching" "$lo"; then echo "pins differ (see $lo)"
else echo "match $ndev"; fi
