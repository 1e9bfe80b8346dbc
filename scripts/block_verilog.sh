#!/bin/sh
# Gather the Verilog model of every library cell (cells/<cell>/<cell>.v, variants excluded) into one file.
# Usage: scripts/block_verilog.sh out.v cell...   (`make verilog-update` copies the result to views/voltdom.v)
set -e
out=$1; shift
top=$(cd "$(dirname "$0")/.." && pwd)
{
    echo "// voltdom standard-cell library: functional Verilog models of every library cell, one file."
    echo "// Do not edit: gathered by scripts/block_verilog.sh from cells/<cell>/<cell>.v; run 'make verilog-update'."
    for c in "$@"; do
        f=$top/cells/$c/$c.v
        [ -f "$f" ] || { echo "block_verilog: no $f" >&2; exit 1; }
        echo ""
        cat "$f"
    done
} >"$out.tmp"
mv "$out.tmp" "$out"
