#!/bin/sh
# Run a voltdom Magic script in batch with the kit's rc file; extra env passes through.
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$@" </dev/null
