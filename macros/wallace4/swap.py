#!/usr/bin/env python3
"""Damage for the multiplier checks: a copy of an extracted netlist with two nets of the hand netlist exchanged
(e.g. a sum's two rails, f2s and f2s_n) at the gates they drive. The extracted name of each net is the label Magic kept for it, one of its
pins as inst.pin (flat extraction); every pin of the net in the hand netlist is a candidate.
Usage: swap.py HAND.spice EXTRACTED.spice NET1 NET2 OUT.spice
       swap.py --verilog NETLIST.v NET1 NET2 OUT.v   (a gate-level Verilog: the nets exchanged at every input pin)"""
import re, sys, os

TOP = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))

def pins_of(hand, net):
    out = []
    for line in open(hand):
        w = line.split()
        if not w or not w[0].startswith('X'): continue
        cell = w[-1]
        sub = open(os.path.join(TOP, 'cells', cell, cell + '.spice')).read()
        ports = re.search(r'^\.subckt\s+%s\s+(.*)$' % cell, sub, re.M | re.I).group(1).split()
        out += ['%s.%s' % (w[0][1:], p) for p, n in zip(ports, w[1:-1]) if n == net]
    return out

if sys.argv[1] == '--verilog':
    v, n1, n2, out = sys.argv[2:6]
    hit = [0]
    def sw(m):
        pin, net = m.group(1), m.group(2)
        if pin in ('Y', 'Q', 'Q_N') or net not in (n1, n2): return m.group(0)
        hit[0] += 1
        return '.%s(%s)' % (pin, n2 if net == n1 else n1)
    t = re.sub(r'\.(\w+)\(\s*([\w\\\[\]]+)\s*\)', sw, open(v).read())
    if not hit[0]: sys.exit('swap.py: no input pin on %s or %s in %s' % (n1, n2, v))
    open(out, 'w').write(t)
    print('swapped %s and %s at %d input pins' % (n1, n2, hit[0]))
    sys.exit(0)
hand, ext, n1, n2, out = sys.argv[1:6]
text = open(ext).read()
names = []
for n in (n1, n2):
    c = [p for p in pins_of(hand, n) if re.search(r'(?<![\w.])%s(?![\w.])' % re.escape(p), text)]
    if not c: sys.exit('swap.py: no extracted name for net %s (pins %s)' % (n, pins_of(hand, n)))
    names.append(c[0])
a, b = names
# exchanged at the gates the nets drive (nFET gates: the pull-downs of the gates they feed), not at their drivers
# (inverter drains, keeper gate): renaming both nets everywhere would give the same circuit back
body = []; hit = 0
for line in text.split('\n'):
    w = line.split()
    if len(w) > 5 and w[0].startswith('X') and 'nfet' in w[5] and w[2] in (a, b):
        w[2] = b if w[2] == a else a; line = ' '.join(w); hit += 1
    body.append(line)
if not hit: sys.exit('swap.py: no nFET gate on %s or %s' % (a, b))
open(out, 'w').write('\n'.join(body))
print('swapped %s (%s) and %s (%s) at %d nFET gates' % (n1, a, n2, b, hit))
