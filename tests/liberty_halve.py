#!/usr/bin/env python3
"""Damage for the Liberty arc check: copy LIB to OUT with one delay of CELL halved, the middle entry of the
first cell_rise / cell_fall table in the cell (the entry bench/liberty/verify.py re-simulates).
Usage: liberty_halve.py CELL LIB OUT"""
import re, sys
cell, src, dst = sys.argv[1:4]
text = open(src).read()
start = text.find('cell (%s) {' % cell)
if start < 0:
    sys.exit('liberty_halve.py: no cell %s in %s' % (cell, src))
m = re.compile(r'(cell_rise|cell_fall) \((\w+)\) \{ values \(([^;]*)\) ; \}').search(text, start)
rows = [[float(x) for x in r.split(',')] for r in re.findall(r'"([^"]*)"', m.group(3))]
i, j = len(rows) // 2, len(rows[0]) // 2
old = rows[i][j]
rows[i][j] = old / 2
vals = ' , '.join('"%s"' % ', '.join('%.4g' % x for x in r) for r in rows)
out = text[:m.start(3)] + vals + text[m.end(3):]
open(dst, 'w').write(out)
print('%s %s[%d][%d] %g -> %g' % (cell, m.group(1), i, j, old, old / 2))
