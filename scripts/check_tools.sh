#!/bin/sh
# Stop `make` with a clear message naming every missing tool and an unset or absent PDK (env PDK_ROOT, PDK).
# Usage: check_tools.sh tool...
missing=""
for t in "$@"; do command -v "$t" >/dev/null 2>&1 || missing="$missing $t"; done
[ -n "$missing" ] && echo "voltdom: missing tools on PATH:$missing" >&2
pdkok=1
if [ -z "$PDK_ROOT" ] || [ -z "$PDK" ]; then
    echo "voltdom: PDK_ROOT/PDK not set (and /opt/pdk does not exist): set PDK_ROOT=<dir> PDK=sky130A" >&2; pdkok=0
elif [ ! -f "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" ]; then
    echo "voltdom: PDK not found: $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc is missing (PDK_ROOT=$PDK_ROOT PDK=$PDK)" >&2; pdkok=0
fi
[ -z "$missing" ] && [ $pdkok = 1 ] || { echo "voltdom: install what is named above, then run make again" >&2; exit 1; }
echo "tools ok: $* ; PDK $PDK_ROOT/$PDK"
