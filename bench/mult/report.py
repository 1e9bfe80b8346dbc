#!/usr/bin/env python3
"""Tables of the multiplier bench (bench/mult/mult_bench.py), docs/multiplier_kit.md.
  report.py OUTDIR SESSIONDIR ...   full: each SESSIONDIR (<corner>/<tag>: results.json of one implementation) with
                                    <corner>-fmax/<tag>/results.json; writes OUTDIR/multiplier.{md,csv,svg,res};
                                    ratios to the first implementation given
  report.py --check RESULTS.json ... the short check of make test: PASS/FAIL lines on stdout; every implementation's
                                    products right, and every damaged copy (tag ending in 'bad') caught
"""
import csv
import io
import json
import os
import sys
from xml.sax.saxutils import escape

COLOURS = ['#000000', '#7f7f7f', '#d01c1c', '#1f4fd0', '#1a9641', '#e08000']


def area(path):
    """{'cells': n, 'area': um2 (cells_um2, else the macro box size_um W x H), 'box': um2 or None}"""
    out = {'cells': None, 'area': None, 'box': None}
    try:
        for line in open(path):
            w = line.split()
            if not w:
                continue
            if w[0] == 'cells':
                out['cells'] = int(w[1])
            elif w[0] == 'cells_um2':
                out['area'] = float(w[1])
            elif w[0] == 'box_um2':
                out['box'] = float(w[1])
            elif w[0] == 'size_um' and out['area'] is None:
                out['area'] = out['box'] = float(w[1]) * float(w[2])
    except OSError:
        pass
    return out


def check(files):
    bad = False
    for f in files:
        try:
            m = json.load(open(f))
        except (OSError, ValueError):
            print(f'FAIL mult-quick no results {f} (see {os.path.dirname(f)}/bench.log)')
            bad = True
            continue
        c = m['corner']
        for tag, runs in m['results'].items():
            n = sum(r['products'] for r in runs.values())
            wrong = [w for r in runs.values() for w in r['wrong']]
            status = all(r['status'] == 'PASS' for r in runs.values())
            if tag.endswith('bad'):
                if status:
                    print(f'FAIL mult-quick-{tag}-{c} the damaged copy computed all {n} products right')
                    bad = True
                else:
                    print(f'PASS mult-quick-{tag}-{c} the damaged copy (one sum output swapped) fails the product check: '
                          f'{sum(r["nwrong"] for r in runs.values())} wrong bits ({", ".join(wrong[:4])})')
            elif status:
                r = next(iter(runs.values()))
                print(f'PASS mult-quick-{tag}-{c} {n} products right at T={m["period_s"] * 1e9:g} ns, '
                      f'{r["energy_fJ"]:.0f} fJ/mult, delay {r["delay_ps"]:.0f} ps (ngspice {m["ngspice_s"]} s)')
            else:
                print(f'FAIL mult-quick-{tag}-{c} wrong products: {", ".join(wrong[:6])}')
                bad = True
    return not bad


def fmt(v, f='{:.0f}'):
    return '-' if v is None else f.format(v)


def ratio(v, ref):
    return '-' if v is None or not ref else f'{v / ref:.2f}'


def fmax_dir(d):
    """<...>/<corner>/<tag> -> <...>/<corner>-fmax/<tag>"""
    return os.path.join(os.path.dirname(d) + '-fmax', os.path.basename(d))


def merged(dirs):
    """session folders (one implementation each, corner/tag) -> one record per corner, implementations in order"""
    out = {}
    for d in dirs:
        try:
            m = json.load(open(f'{d}/results.json'))
        except (OSError, ValueError):
            sys.exit(f'report.py: no results in {d} (see {d}/bench.log)')
        try:
            f = json.load(open(f'{fmax_dir(d)}/results.json'))
        except (OSError, ValueError):
            f = {'fmax': {}, 'ngspice_s': None}
        c = out.setdefault(m['corner'], dict(m, impls={}, results={}, fmax={}, secs=[], fsecs=[]))
        c['impls'].update(m['impls'])
        c['results'].update(m['results'])
        c['fmax'].update(f['fmax'])
        c['secs'].append(m['ngspice_s'])
        c['fsecs'].append(f['ngspice_s'])
    return list(out.values())


def full(outdir, dirs):
    os.makedirs(outdir, exist_ok=True)
    rows, md, res, pts = [], [], [], []
    for m in merged(dirs):
        fm = m['fmax']
        c = m['corner']
        tags = list(m['impls'])
        ref = tags[0]
        fig = {}
        for tag in tags:
            r = m['results'][tag]
            a = area(m['impls'][tag]['area'])
            ok = all(x['status'] == 'PASS' for x in r.values())
            dl = max((x['delay_ps'] for x in r.values() if x['delay_ps'] is not None), default=None)
            wp = max(((x['delay_ps'], x['worst_pair']) for x in r.values() if x['delay_ps'] is not None), default=(0, '-'))[1]
            f = fm.get(tag, {}).get('fmax_MHz') if ok else None
            if fm.get(tag, {}).get('aborted_trials'):
                res.append(f"FAIL mult-fmax-{tag}-{c} {fm[tag]['aborted_trials']} fmax trials aborted by ngspice (timestep too small): no fmax")
            fig[tag] = dict(ok=ok, r=r, a=a, dl=dl, wp=wp, f=f, er=r.get('random', {}).get('energy_fJ') if ok else None,
                            ew=r.get('worst', {}).get('energy_fJ') if ok else None,
                            ck=r.get('random', {}).get('clock_fJ') if ok else None,
                            n=sum(x['products'] for x in r.values()), nw=sum(x['nwrong'] for x in r.values()))
            name = 'all 256 products' if 'check' in r else f"{fig[tag]['n']} products"
            res.append(f"{'PASS' if ok else 'FAIL'} mult-{tag}-{c} {name} right at T={m['period_s'] * 1e9:g} ns"
                       if ok else f"FAIL mult-{tag}-{c} {fig[tag]['nw']} wrong bits: {', '.join(w for x in r.values() for w in x['wrong'][:3])}")
            for pat in ('random', 'worst', 'check'):
                if pat in r:
                    x = r[pat]
                    rows.append([tag, c, pat, fmt(x['energy_fJ'] if ok else None, '{:.1f}'), fmt(x['delay_ps'] if ok else None),
                                 fmt(f) if pat == 'worst' else '-', fmt(a['area'], '{:.1f}')])
            if ok and fig[tag]['er'] is not None and dl is not None:
                pts.append((tag, c, dl, fig[tag]['er']))
        R = fig[ref]
        md += [f"## {c} ({m['vdd']:.2f} V, {m['temp']} C), clock {m['period_s'] * 1e9:g} ns; ratios to {ref}", '',
               '| implementation | products | energy random fJ | x | energy worst fJ | x | of which clock fJ | delay ps | x | '
               'slowest transition | fmax MHz | x | cells | cell area um2 | x | routed box um2 |',
               '|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|']
        for tag in tags:
            F = fig[tag]
            md.append(f"| {tag} | {'PASS' if F['ok'] else 'FAIL'} {F['n']} | {fmt(F['er'])} | {ratio(F['er'], R['er'])} | "
                      f"{fmt(F['ew'])} | {ratio(F['ew'], R['ew'])} | {fmt(F['ck'])} | {fmt(F['dl'])} | {ratio(F['dl'], R['dl'])} | "
                      f"{F['wp']} | {fmt(F['f'])} | {ratio(F['f'], R['f'])} | {fmt(F['a']['cells'])} | {fmt(F['a']['area'], '{:.1f}')} | "
                      f"{ratio(F['a']['area'], R['a']['area'])} | {fmt(F['a']['box'], '{:.0f}')} |")
        md += ['', f"ngspice sessions (one per implementation, in the order above): measurement {m['secs']} s, fmax {m['fsecs']} s", '']
    head = ['# 4x4 multiplier: energy, delay, fmax and area (issue 13)', '',
            'Written by `make mult` (bench/mult, docs/multiplier_kit.md): flat extractions with parasitic capacitances, one '
            'ngspice session per corner and implementation (own supply, clock through a kit clock buffer on its own '
            'supply; every session at the same clock and settings), then an fmax session each. Energy per multiplication = supply + clock driver over the '
            'measured cycles / multiplications; delay = buffered launch clock edge to the last capture D net settled '
            '(90 %/10 % VDD), slowest transition of all runs; fmax = bisection replaying the slowest transitions; '
            'area = the netlist\'s cells (kit blocks: no taps, no fillers; a tiled macro: its box).', '']
    open(f'{outdir}/multiplier.md', 'w').write('\n'.join(head + md) + '\n')
    s = io.StringIO()
    w = csv.writer(s, lineterminator='\n')
    w.writerow(['style', 'corner', 'pattern', 'energy_fJ', 'delay_ps', 'fmax_MHz', 'area_um2'])
    w.writerows(rows)
    open(f'{outdir}/multiplier.csv', 'w').write(s.getvalue())
    open(f'{outdir}/multiplier.res', 'w').write('\n'.join(res) + '\n')
    if pts:
        open(f'{outdir}/multiplier.svg', 'w').write(svg(pts))
    print('\n'.join(res))
    return all(x.startswith('PASS') for x in res)


def ticks(hi):
    step = 10 ** len(str(int(hi / 4))) / 10 if hi >= 4 else 1
    for m in (1, 2, 5, 10):
        if hi / (step * m) <= 5:
            step *= m
            break
    return [i * step for i in range(int(hi / step) + 1)]


def svg(pts):
    """energy per multiplication (random operands) against delay; colour per implementation, tt filled, ss hollow"""
    W, H, L, Rm, T, B = 700, 420, 80, 220, 50, 60
    xmax, ymax = max(p[2] for p in pts) * 1.1, max(p[3] for p in pts) * 1.1
    pw, ph = W - L - Rm, H - T - B
    X = lambda v: L + v / xmax * pw
    Y = lambda v: T + ph - v / ymax * ph
    tags = list(dict.fromkeys(p[0] for p in pts))
    col = {t: COLOURS[i % len(COLOURS)] for i, t in enumerate(tags)}
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" font-size="12">',
         f'<rect width="{W}" height="{H}" fill="white"/>',
         f'<text x="{W / 2}" y="22" text-anchor="middle" font-size="15" font-weight="bold">'
         '4x4 multiplier: energy per multiplication against delay (random operands)</text>',
         f'<line x1="{L}" y1="{T + ph}" x2="{L + pw}" y2="{T + ph}" stroke="black"/>',
         f'<line x1="{L}" y1="{T}" x2="{L}" y2="{T + ph}" stroke="black"/>']
    for t in ticks(xmax):
        o.append(f'<line x1="{X(t):.1f}" y1="{T + ph}" x2="{X(t):.1f}" y2="{T + ph + 5}" stroke="black"/>'
                 f'<text x="{X(t):.1f}" y="{T + ph + 18}" text-anchor="middle">{t:g}</text>')
    for t in ticks(ymax):
        o.append(f'<line x1="{L - 5}" y1="{Y(t):.1f}" x2="{L}" y2="{Y(t):.1f}" stroke="black"/>'
                 f'<text x="{L - 8}" y="{Y(t) + 4:.1f}" text-anchor="end">{t:g}</text>')
    o.append(f'<text x="{L + pw / 2}" y="{H - 18}" text-anchor="middle">delay, launch clock edge to capture D settled (ps)</text>')
    o.append(f'<text transform="translate(22 {T + ph / 2}) rotate(-90)" text-anchor="middle">energy per multiplication (fJ)</text>')
    for tag, c, d, e in pts:
        fill = col[tag] if c == 'tt' else 'white'
        o.append(f'<circle cx="{X(d):.1f}" cy="{Y(e):.1f}" r="5" fill="{fill}" stroke="{col[tag]}" stroke-width="2">'
                 f'<title>{escape(tag)} {escape(c)}: {e:.0f} fJ, {d:.0f} ps</title></circle>')
    lx, ly = L + pw + 16, T + 10
    o.append(f'<text x="{lx}" y="{ly}" font-weight="bold">implementation</text>')
    for i, t in enumerate(tags):
        y = ly + 18 * (i + 1)
        o.append(f'<circle cx="{lx + 5}" cy="{y - 4}" r="5" fill="{col[t]}"/><text x="{lx + 16}" y="{y}" font-size="11">{escape(t)}</text>')
    ly += 18 * (len(tags) + 2)
    o.append(f'<text x="{lx}" y="{ly}" font-weight="bold">corner</text>')
    for i, (cor, fill) in enumerate((('tt 1.80 V 25 C (filled)', 'gray'), ('ss 1.60 V 100 C (hollow)', 'white'))):
        y = ly + 18 * (i + 1)
        o.append(f'<circle cx="{lx + 5}" cy="{y - 4}" r="5" fill="{fill}" stroke="gray" stroke-width="2"/>'
                 f'<text x="{lx + 16}" y="{y}" font-size="11">{cor}</text>')
    o.append('</svg>')
    return '\n'.join(o) + '\n'


if __name__ == '__main__':
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    if sys.argv[1] == '--check':
        sys.exit(0 if check(sys.argv[2:]) else 1)
    sys.exit(0 if full(sys.argv[1], sys.argv[2:]) else 1)
