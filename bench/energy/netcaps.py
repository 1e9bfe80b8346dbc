#!/usr/bin/env python3
"""Clock and dynamic-node capacitance per stage of the chain macros, from their extraction (the parasitic caps of
$BUILD/macros/<macro>.pex.spice: wire, pin and coupling capacitance of the net, every C element touching it, summed;
device gate and junction capacitance are in the device models, not here), beside the same nets in the cells alone
($BUILD/spice/<cell>.pex.spice): what the macro's floorplan and routing add. Markdown table on stdout.
Usage: netcaps.py BUILD macro ..."""
import collections, os, re, sys

def caps(path):
    c = collections.Counter()
    for line in open(path):
        w = line.split()
        if len(w) >= 4 and w[0][:1] in 'Cc':
            m = re.match(r'([\d.eE+-]+)([fpa]?)', w[3])
            v = float(m.group(1)) * {'f': 1, 'p': 1e3, 'a': 1e-3, '': 1e15}[m.group(2)]
            c[w[1]] += v; c[w[2]] += v
    return c

build = sys.argv[1]
print('| macro | clock nets (all) fF | clock fF per stage | dynamic nodes per stage fF (macro) | same nodes in the cell alone fF |')
print('|---|---|---|---|---|')
for m in sys.argv[2:]:
    f = os.path.join(build, 'macros', 'voltdom__%s.pex.spice' % m)
    if not os.path.exists(f):
        continue
    c = caps(f)
    # clock nets: CLK and, in the delayed scheme, CK1..CK5 (named after a pin on them: sK.CLK, dK.X, ...)
    clk = {k: v for k, v in c.items() if k.upper() == 'CLK' or re.fullmatch(r's\d\.CLK|d\d\.X|capture\.CLK', k)}
    total = sum(clk.values())
    dyn = collections.defaultdict(list)
    for k, v in c.items():
        mm = re.fullmatch(r's(\d)\.(XS|XP|X)', k)
        if mm:
            dyn[mm.group(2)].append(v)
    stage_cell = {'xc': 'voltdom__xcnand4_1', 'sr': 'voltdom__srand4_1'}.get(m[:2])
    alone = caps(os.path.join(build, 'spice', stage_cell + '.pex.spice')) if stage_cell else {}
    dtxt = ', '.join('%s %.2f' % (n, sum(v) / len(v)) for n, v in sorted(dyn.items())) or '-'
    atxt = ', '.join('%s %.2f' % (n, alone[n]) for n in sorted(dyn) if n in alone) or '-'
    print('| %s | %.2f | %.2f | %s | %s (CLK %.2f) |' % (m, total, total / 6, dtxt, atxt, alone.get('CLK', 0)) if alone else
          '| %s | %.2f | %.2f | %s | - |' % (m, total, total / 6, dtxt))
