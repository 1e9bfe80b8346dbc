#!/usr/bin/env python3
"""Leakage sanity check of the Liberty views: at the cold corner every cell's leakage, its cell_leakage_power and
each `when` state, must not be above the same value at the reference corner (tt, 25 C). Subthreshold leakage
falls steeply with temperature: -40 C against 25 C outweighs the fast process and the 1.95 V supply (measured
on the converged states: 4 to 5x lower for the domino cells, docs/liberty.md). An operating point that was not
a DC solution (ngspice's transient fallback, 643.8 nW for the XC cells' precharge state at ff -40 C against
0.045 nW at tt) breaks it.
Usage: leak_check.py COLD.lib REF.lib [TAG]   prints one PASS/FAIL liberty-leak-[TAG-]<cell> line per cell of COLD.lib
"""
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from verify import parse_groups  # noqa: E402  (the package's one Liberty reader)


def leakages(path):
    """{cell: {'cell': value, when: value, ...}} of a Liberty file: cell_leakage_power and each leakage_power state."""
    out = {}
    for lib in parse_groups(open(path).read())[3]:
        for kind, name, attrs, groups in lib[3]:
            if kind != 'cell':
                continue
            d = out[name] = {}
            if 'cell_leakage_power' in attrs:
                d['cell'] = float(attrs['cell_leakage_power'])
            for k, _, a, _ in groups:
                if k == 'leakage_power' and 'value' in a:
                    d[a.get('when', '')] = float(a['value'])
    return out


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    cold, ref = sys.argv[1], sys.argv[2]
    tag = sys.argv[3] + '-' if len(sys.argv) == 4 else ''
    lc, lr = leakages(cold), leakages(ref)
    if not lc:
        print('FAIL liberty-leak-%sread no cells in %s' % (tag, cold))
    for c in sorted(lc):
        if c not in lr:
            print('FAIL liberty-leak-%s%s not in %s' % (tag, c, ref))
            continue
        bad, missing = [], []
        for k, v in sorted(lc[c].items()):
            if k not in lr[c]:
                missing.append(k)
            elif v > lr[c][k]:
                bad.append('%s %g nW > %g nW' % ('cell_leakage_power' if k == 'cell' else '"%s"' % k, v, lr[c][k]))
        if 'cell' not in lc[c]:
            missing.append('cell_leakage_power')
        if missing:
            print('FAIL liberty-leak-%s%s states missing in one of the files: %s' % (tag, c, ', '.join(missing)))
        elif bad:
            print('FAIL liberty-leak-%s%s leakage in %s above %s: %s' % (tag, c, cold, ref, '; '.join(bad)))
        else:
            print('PASS liberty-leak-%s%s %d values in %s not above %s (cell %g nW <= %g nW)'
                  % (tag, c, len(lc[c]), cold, ref, lc[c]['cell'], lr[c]['cell']))


if __name__ == '__main__':
    main()
