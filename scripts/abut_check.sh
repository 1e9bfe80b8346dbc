#!/bin/sh
# Abutment checks on GDS merged by KLayout from the cells' own GDS (no Magic parent): the kit deck
# (sky130A_mr.drc feol beol offgrid, <item>s counted) and Magic drc(full) of the same file read back, side by side.
# Usage (env BUILD, PDK_ROOT, PDK, CELLS = library cells, PY = python with the klayout module):
#   abut_check.sh pairs                         every ordered pair, 4 orientations, N/MX rows: abut-klayout.res, abut-magic.res,
#                                               abut-npc4.res (npc to gate 0.09, scripts/npc_gate.py)
#   abut_check.sh damage                        damaged copies must fail: damage-abut-{nsdm,diff,npc4,signoff}.res
#   abut_check.sh signoff <label> <gds> <top>   a Magic-written macro/block GDS with its library cells replaced by their
#                                               own GDS and Magic's parent implant patches removed: abut-<label>.res
top=$(cd "$(dirname "$0")/.." && pwd)
: "${BUILD:=$top/build}"; : "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"; : "${PY:=${PYTHON_EXE:-python3}}"
export BUILD PDK_ROOT PDK
R=$BUILD/results W=$BUILD/abut
mkdir -p "$R" "$W"
pitch=$(printf 'source %s/tech/rules.tcl\nputs [dict get $vd::row tap_pitch]\n' "$top" | tclsh)
kitgds=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# decks <gds> <top>: runs both decks at once; sets K/M (counts, empty if a deck did not run) and KC/MC (what they found)
decks() {
    g=$1 t=$2 base=${1%.gds}
    rm -f "$base.lyrdb" "$base.magic.rpt"; rm -rf "$base.magic"; mkdir -p "$base.magic"
    "$top/scripts/drc_klayout.sh" "$g" "$t" "$base.lyrdb" >/dev/null &
    (cd "$base.magic" && GDS=$g TOP=$t RPT=$base.magic.rpt "$top/scripts/magic.sh" "$top/scripts/drc_gds_magic.tcl" >"$base.magic.log" 2>&1)
    wait
    K=""; [ -s "$base.lyrdb" ] && K=$(grep -c "<item>" "$base.lyrdb")
    M=$(awk '$1=="errors"{print $2}' "$base.magic.rpt" 2>/dev/null)
    KC=$(sed -n "s/.*<category>'\([^']*\)'.*/\1/p" "$base.lyrdb" 2>/dev/null | sort | uniq -c | sort -rn | head -5 | tr -s ' \n' ' ')
    MC=$(grep -v '^errors' "$base.magic.rpt" 2>/dev/null | cut -d'{' -f1 | head -3 | tr '\n' ';')
}
line() { # line <check> <count> <what it found> <detail>
    if [ -z "$2" ]; then echo "FAIL $1 deck did not run ($4)"
    elif [ "$2" -eq 0 ]; then echo "PASS $1 0 violations, $4"
    else echo "FAIL $1 $2 violations: $3 ($4)"; fi
}
merge() { # merge <out.gds> [--subst cell=gds ...]
    o=$1; shift
    "$PY" "$top/scripts/abut_merge.py" --build "$BUILD" --cells "$CELLS" --pitch "$pitch" --out "$o" "$@"
}

case $1 in
pairs)
    t0=$(date +%s.%N)
    info=$(merge "$W/abut_pairs.gds") || { echo "FAIL abut-klayout merge failed: $info" >"$R/abut-klayout.res"; cp "$R/abut-klayout.res" "$R/abut-magic.res"; exit 0; }
    decks "$W/abut_pairs.gds" abut_pairs
    s=$(awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN{printf "%.1f", b-a}')
    line abut-klayout "$K" "$KC" "sky130A_mr.drc feol beol offgrid on the KLayout merge of the cells' own GDS: $info; ${s} s" >"$R/abut-klayout.res"
    line abut-magic "$M" "$MC" "Magic drc(full) on the same GDS read back; ${s} s" >"$R/abut-magic.res"
    n=$("$PY" "$top/scripts/npc_gate.py" "$W/abut_pairs.gds" abut_pairs 2>"$W/npc4.log")
    line abut-npc4 "$n" "npc.4" "npc within 0.09 of a gate (npc.4, in neither deck), scripts/npc_gate.py on the same GDS" >"$R/abut-npc4.res"
    ;;
damage)
    D=$BUILD/damage/abut; rm -rf "$D"; mkdir -p "$D"
    real=$(cat "$R/abut-klayout.res" "$R/abut-magic.res" 2>/dev/null | awk '{print $1}' | sort -u | tr '\n' ' ')
    # 1. srand4_1 with its nsdm pulled 0.1 um back from its left edge (its diffusion starts 0.325 in, so the cell alone
    #    stays legal): only the junctions break. Magic rebuilds implants from diffusion types and cannot see it.
    "$PY" "$top/tests/abut_damage.py" nsdm "$BUILD/gds/voltdom__srand4_1.gds" "$D/voltdom__srand4_1.gds" >"$D/nsdm.log" 2>&1
    merge "$D/abut_nsdm.gds" --top abut_nsdm --subst "voltdom__srand4_1=$D/voltdom__srand4_1.gds" >/dev/null
    decks "$D/abut_nsdm.gds" abut_nsdm
    if [ "$real" = "PASS " ] && [ -n "$K" ] && [ "$K" -gt 0 ]; then st=PASS; else st=FAIL; fi
    echo "$st damage-abut-nsdm srand4_1 with nsdm 0.1 um short of its left edge: kit deck ${K:-none} ($KC), Magic ${M:-none} (Magic derives implants, blind to it); real cells: $real" >"$R/damage-abut-nsdm.res"
    # 2. fill_1 with an n+ diffusion 0.05 um from its left edge (diff/tap.3 wants 0.27 to the neighbour's): both decks
    "$PY" "$top/tests/abut_damage.py" diff "$BUILD/gds/voltdom__fill_1.gds" "$D/voltdom__fill_1.gds" >"$D/diff.log" 2>&1
    merge "$D/abut_diff.gds" --top abut_diff --subst "voltdom__fill_1=$D/voltdom__fill_1.gds" >/dev/null
    decks "$D/abut_diff.gds" abut_diff
    if [ "$real" = "PASS " ] && [ -n "$K" ] && [ "$K" -gt 0 ] && [ -n "$M" ] && [ "$M" -gt 0 ]; then st=PASS; else st=FAIL; fi
    echo "$st damage-abut-diff fill_1 with an n+ diffusion 0.05 um from its left edge: kit deck ${K:-none} ($KC), Magic ${M:-none} ($MC); real cells: $real" >"$R/damage-abut-diff.res"
    # 3. tielo_1 with its left npc stub grown down to 0.72, 0.02 above N1's gate: npc.4 (scripts/npc_gate.py)
    "$PY" "$top/tests/abut_damage.py" npc "$BUILD/gds/voltdom__tielo_1.gds" "$D/voltdom__tielo_1.gds" >"$D/npc.log" 2>&1
    merge "$D/abut_npc.gds" --top abut_npc --subst "voltdom__tielo_1=$D/voltdom__tielo_1.gds" >/dev/null
    n=$("$PY" "$top/scripts/npc_gate.py" "$D/abut_npc.gds" abut_npc 2>/dev/null)
    real4=$(awk '{print $1}' "$R/abut-npc4.res" 2>/dev/null)
    if [ "$real4" = PASS ] && [ -n "$n" ] && [ "$n" -gt 0 ]; then st=PASS; else st=FAIL; fi
    echo "$st damage-abut-npc4 tielo_1 with its npc stub 0.02 um above N1's gate: npc.4 count ${n:-none}; real cells: ${real4:-none}" >"$R/damage-abut-npc4.res"
    # 4. the sign-off merge of sr_chain with the damaged srand4_1 (Magic's own output of it would be clean)
    mkdir -p "$D/gds"; cp "$BUILD"/gds/*.gds "$D/gds/"; cp "$D/voltdom__srand4_1.gds" "$D/gds/"
    if [ -s "$BUILD/macros/voltdom__sr_chain.gds" ]; then
        info=$("$PY" "$top/scripts/signoff_merge.py" --gds "$BUILD/macros/voltdom__sr_chain.gds" --top voltdom__sr_chain \
               --out "$D/sr_chain_signoff.gds" --cellgds "$D/gds" --kitgds "$kitgds" 2>&1)
        decks "$D/sr_chain_signoff.gds" voltdom__sr_chain
        if [ -n "$K" ] && [ "$K" -gt 0 ]; then st=PASS; else st=FAIL; fi
        echo "$st damage-abut-signoff sr_chain sign-off merge with the nsdm-damaged srand4_1: kit deck ${K:-none} ($KC), Magic ${M:-none}; $info" >"$R/damage-abut-signoff.res"
    else
        echo "FAIL damage-abut-signoff no $BUILD/macros/voltdom__sr_chain.gds" >"$R/damage-abut-signoff.res"
    fi
    ;;
signoff)
    label=$2 gds=$3 t=$4 res=$R/abut-$2.res
    if [ ! -s "$gds" ]; then echo "FAIL abut-$label no $gds" >"$res"; exit 0; fi
    o=$W/${label}_signoff.gds
    info=$("$PY" "$top/scripts/signoff_merge.py" --gds "$gds" --top "$t" --out "$o" --cellgds "$BUILD/gds" --kitgds "$kitgds" 2>&1) \
        || { echo "FAIL abut-$label sign-off merge: $info" >"$res"; exit 0; }
    decks "$o" "$t"
    { line "abut-$label-klayout" "$K" "$KC" "sky130A_mr.drc on the sign-off merge of $t: $info"
      line "abut-$label-magic" "$M" "$MC" "Magic drc(full) on the same GDS"; } >"$res"
    ;;
*) echo "usage: $0 pairs|damage|signoff <label> <gds> <top>" >&2; exit 2 ;;
esac
exit 0
