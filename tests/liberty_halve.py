#!/usr/bin/env python3
"""Damage for the Liberty checks: copy LIB to OUT with one delay of CELL halved.
Usage: liberty_halve.py CELL LIB OUT               the middle entry of the cell's first cell_rise / cell_fall table
                                                   (the entry bench/liberty/verify.py re-simulates)
       liberty_halve.py CELL LIB OUT PIN OUTPIN    every entry of the cell_rise / cell_fall tables of the arc
                                                   related_pin PIN -> output OUTPIN (a domino data arc: the OpenSTA
                                                   chain check, bench/liberty/sta_chain.py, must catch it)"""
import re, sys
cell, src, dst = sys.argv[1:4]
related, opin = (sys.argv[4:6] + [None, None])[:2]
text = open(src).read()
start = text.find('cell (%s) {' % cell)
if start < 0:
    sys.exit('liberty_halve.py: no cell %s in %s' % (cell, src))
TAB = re.compile(r'(cell_rise|cell_fall) \((\w+)\) \{ values \(([^;]*)\) ; \}')


def rows_of(s):
    return [[float(x) for x in r.split(',')] for r in re.findall(r'"([^"]*)"', s)]


def fmt(rows):
    return ' , '.join('"%s"' % ', '.join('%.4g' % x for x in r) for r in rows)


if related is None:
    m = TAB.search(text, start)
    rows = rows_of(m.group(3))
    i, j = len(rows) // 2, len(rows[0]) // 2
    old = rows[i][j]
    rows[i][j] = old / 2
    out = text[:m.start(3)] + fmt(rows) + text[m.end(3):]
    what = '%s %s[%d][%d] %g -> %g' % (cell, m.group(1), i, j, old, old / 2)
else:
    end = text.find('\n  }', start)                          # the cell group's closing brace
    p = text.find('pin (%s) {' % opin, start, end)
    t = text.find('related_pin : "%s" ;' % related, p if p >= 0 else end, end)
    if p < 0 or t < 0:
        sys.exit('liberty_halve.py: no arc %s -> %s in cell %s of %s' % (related, opin, cell, src))
    stop = text.find('\n      }', t)                         # the timing group's closing brace
    out, pos, n = text[:t], t, 0
    for m in TAB.finditer(text, t, stop):
        out += text[pos:m.start(3)] + fmt([[x / 2 for x in r] for r in rows_of(m.group(3))])
        pos, n = m.end(3), n + 1
    if not n:
        sys.exit('liberty_halve.py: arc %s -> %s of %s has no delay table' % (related, opin, cell))
    out += text[pos:]
    what = '%s %s -> %s: %d delay table(s) halved' % (cell, related, opin, n)
open(dst, 'w').write(out)
print(what)
