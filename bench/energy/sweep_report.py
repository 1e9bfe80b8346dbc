#!/usr/bin/env python3
"""make sweep's report: every sweep point's results (bench/energy/sweep.sh) into sweep.csv, the Table I layout
(each style at its least energy, least energy-delay product and fastest working point against the kit chain, tt and
ss; the registers' and the clock driver's share apart) into sweep.md, and energy per operation against delay with each
style's Pareto front and the kit chain's point into sweep.svg (standard library only, as bench/energy/plot.py).
Usage: sweep_report.py SWEEPDIR CSV MD SVG
Delay: the evaluation delay (rising clock edge to the capture register's D settled, worst word) for the domino chains,
the propagation delay (launch clock edge to D settled) for the static kit chain: each chain's logic delay."""
import csv, glob, math, os, re, sys
from xml.sax.saxutils import escape

sweep, out_csv, out_md, out_svg = sys.argv[1:5]
rows, regs, skipped = [], {}, []
for pt in sorted(glob.glob(os.path.join(sweep, 'p', '*', 'point.txt'))):
    d = os.path.dirname(pt)
    style, build, clock, duty, corner = open(pt).read().split()
    res = os.path.join(d, 'results.txt')
    name = os.path.basename(d)
    m = re.search(r'-d(\d)-kw([\d.]+)-kl([\d.]+)', name)
    drive, kw, kl = (m.group(1), m.group(2), m.group(3)) if m else ('-', '-', '-')
    lines = [l.split() for l in open(res)] if os.path.exists(res) else []
    rec = {l[2]: l for l in lines}
    if style == 'reg':
        if 'random' in rec and rec['random'][3] == 'PASS':
            regs[(corner, duty)] = float(rec['random'][4])
        continue
    if os.path.exists(os.path.join(d, 'skipped')):
        skipped.append((name, open(os.path.join(d, 'skipped')).read().strip()))
    r, w = rec.get('random'), rec.get('worst')
    ok = r is not None and w is not None and r[3] == 'PASS' and w[3] == 'PASS'
    cell = {'xc': 'voltdom__xc_chain', 'sr': 'voltdom__sr_chain', 'kit': 'voltdom__kit_chain'}[style] + ('_dly' if clock == 'delayed' and style != 'kit' else '')
    area = '-'
    try:
        for l in open(os.path.join(build, 'macros', cell + '.magic.rpt')):
            if l.startswith('size_um'):
                a, b = map(float, l.split()[1:3]); area = '%.1f' % (a * b)
    except OSError:
        pass
    row = dict(style=style, drive=drive, keeper_w=kw, keeper_l=kl, clock=clock, duty=duty, corner=corner,
               status='PASS' if ok else 'FAIL', energy_fJ='-', clk_fJ='-', delay_ps='-', eval_ps='-', fmax_MHz='-',
               area_um2=area, point=name)
    if ok:
        row.update(energy_fJ='%.1f' % (float(r[4]) + float(r[5])), clk_fJ='%.1f' % float(r[5]), delay_ps=r[6],
                   eval_ps=r[7], fmax_MHz=w[12].lstrip('>'))
    rows.append(row)
keys = ['style', 'drive', 'keeper_w', 'keeper_l', 'clock', 'duty', 'corner', 'status', 'energy_fJ', 'clk_fJ', 'delay_ps',
        'eval_ps', 'fmax_MHz', 'area_um2', 'point']
with open(out_csv, 'w', newline='') as f:
    wr = csv.DictWriter(f, keys); wr.writeheader(); wr.writerows(rows)

def num(v):
    try: return float(v)
    except ValueError: return None
def logic_delay(r):
    return num(r['delay_ps']) if r['style'] == 'kit' else num(r['eval_ps'])
good = [r for r in rows if r['status'] == 'PASS' and num(r['fmax_MHz']) and logic_delay(r)]
md = ['## Sweep: each style at its best against the kit chain (Table I layout)', '',
      'From `make sweep` (%d points, %d working; %s). Energy per operation = chain + clock driver, random data; delay = '
      'evaluation delay (domino) or propagation delay (kit); EDP = energy x delay; ratios to the kit chain at the same '
      'corner. `reg` = the two registers alone (macro reg_pair, same clock, duty and data), `clk` = the clock driver; '
      '`logic` = E/op - reg - clk, the style\'s own stages (and, delayed, its delay cells).' % (
          len(rows), len(good), 'points in reports/sweep.csv'), '']
md.append('| corner | style | point | drive | keeper W/L um | clock | duty | E/op fJ | reg fJ | clk fJ | logic fJ | delay ps | fmax MHz | area um2 | E/kit | delay/kit | EDP/kit | fmax/kit |')
md.append('|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|')
for corner in ('tt', 'ss'):
    kit = [r for r in good if r['style'] == 'kit' and r['corner'] == corner]
    k = kit[0] if kit else None
    for style in ('xc', 'sr', 'kit'):
        pts = [r for r in good if r['style'] == style and r['corner'] == corner]
        if not pts:
            continue
        picks = [('least energy', min(pts, key=lambda r: num(r['energy_fJ']))),
                 ('least EDP', min(pts, key=lambda r: num(r['energy_fJ']) * logic_delay(r))),
                 ('fastest', max(pts, key=lambda r: num(r['fmax_MHz'])))] if style != 'kit' else [('reference', pts[0])]
        for what, r in picks:
            e, dl, fm = num(r['energy_fJ']), logic_delay(r), num(r['fmax_MHz'])
            reg = regs.get((corner, r['duty']))
            logic = e - (reg or 0) - num(r['clk_fJ']) if style != 'kit' and reg is not None else None
            def rat(a, b): return '%.2f' % (a / b) if b else '-'
            md.append('| %s | %s | %s | %s | %s/%s | %s | %s | %.1f | %s | %s | %s | %.0f | %.0f | %s | %s | %s | %s | %s |' % (
                corner, style, what, r['drive'], r['keeper_w'], r['keeper_l'], r['clock'], r['duty'], e,
                '%.1f' % reg if reg is not None and style != 'kit' else '-', r['clk_fJ'],
                '%.1f' % logic if logic is not None else '-', dl, fm, r['area_um2'],
                rat(e, num(k['energy_fJ'])) if k else '-', rat(dl, logic_delay(k)) if k else '-',
                rat(e * dl, num(k['energy_fJ']) * logic_delay(k)) if k else '-', rat(fm, num(k['fmax_MHz'])) if k else '-'))
if skipped:
    md += ['', 'Not measured (the size point\'s cells or macros fail their checks): ' + '; '.join(sorted(set('%s (%s)' % (n.rsplit('-', 3)[0], t.split(':')[0]) for n, t in skipped))) + '.']
open(out_md, 'w').write('\n'.join(md) + '\n')

# ---- plot: energy vs delay, tt points, each style's Pareto front, the kit chain point ----
W, H = 760, 460
L, R, T, B = 80, 250, 50, 60
COL = {'xc': '#d01c1c', 'sr': '#1f4fd0', 'kit': '#000000'}
NAME = {'xc': 'XC-Domino', 'sr': 'SR-Domino', 'kit': 'kit nand4/nor4 chain'}
def ticks(hi):
    step = 10 ** math.floor(math.log10(hi / 4))
    for m in (1, 2, 5, 10):
        if hi / (step * m) <= 5:
            step *= m; break
    return [i * step for i in range(int(hi / step) + 1)]
pts = [r for r in good if r['corner'] == 'tt']
if pts:
    xmax = max(logic_delay(r) for r in pts) * 1.1; ymax = max(num(r['energy_fJ']) for r in pts) * 1.1
else:
    xmax, ymax = 1000, 1000
sx = lambda x: L + (W - L - R) * x / xmax
sy = lambda y: H - B - (H - T - B) * y / ymax
svg = ['<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="sans-serif" font-size="12">' % (W, H),
       '<rect width="100%" height="100%" fill="white"/>',
       '<text x="%d" y="25" font-size="15" text-anchor="middle">Energy per operation vs delay, six-stage chains, tt 1.80 V 25 C (make sweep)</text>' % ((W - R + L) / 2)]
for t in ticks(xmax):
    svg.append('<line x1="%.1f" y1="%d" x2="%.1f" y2="%d" stroke="#ddd"/><text x="%.1f" y="%d" text-anchor="middle">%g</text>' % (sx(t), T, sx(t), H - B, sx(t), H - B + 16, t))
for t in ticks(ymax):
    svg.append('<line x1="%d" y1="%.1f" x2="%d" y2="%.1f" stroke="#ddd"/><text x="%d" y="%.1f" text-anchor="end">%g</text>' % (L, sy(t), W - R, sy(t), L - 6, sy(t) + 4, t))
svg.append('<rect x="%d" y="%d" width="%d" height="%d" fill="none" stroke="black"/>' % (L, T, W - L - R, H - T - B))
svg.append('<text x="%d" y="%d" text-anchor="middle">delay, ps (domino: evaluation; kit: propagation)</text>' % ((L + W - R) / 2, H - 18))
svg.append('<text x="20" y="%d" text-anchor="middle" transform="rotate(-90 20 %d)">energy per operation, fJ (random data)</text>' % ((T + H - B) / 2, (T + H - B) / 2))
for style in ('xc', 'sr', 'kit'):
    sp = sorted([r for r in pts if r['style'] == style], key=lambda r: (logic_delay(r), num(r['energy_fJ'])))
    front, best = [], 1e30
    for r in sp:
        if num(r['energy_fJ']) < best:
            front.append(r); best = num(r['energy_fJ'])
    for r in sp:
        x, y = sx(logic_delay(r)), sy(num(r['energy_fJ']))
        shape = ('<circle cx="%.1f" cy="%.1f" r="4" fill="%s" fill-opacity="%s" stroke="%s"/>' % (x, y, COL[style], '1' if r['clock'] == 'common' else '0', COL[style])) if style != 'kit' else \
                '<rect x="%.1f" y="%.1f" width="9" height="9" fill="black"/>' % (x - 4.5, y - 4.5)
        svg.append(shape)
    if len(front) > 1:
        svg.append('<polyline fill="none" stroke="%s" stroke-width="1.5" points="%s"/>' % (COL[style], ' '.join('%.1f,%.1f' % (sx(logic_delay(r)), sy(num(r['energy_fJ']))) for r in front)))
ly = T + 10
for style, text in (('xc', 'XC-Domino, Pareto front'), ('sr', 'SR-Domino, Pareto front'), ('kit', 'kit chain (static)')):
    svg.append('<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="1.5"/><text x="%d" y="%d">%s</text>' % (W - R + 15, ly, W - R + 35, ly, COL[style], W - R + 42, ly + 4, escape(text)))
    ly += 20
svg.append('<circle cx="%d" cy="%d" r="4" fill="#555"/><text x="%d" y="%d">common clock (filled)</text>' % (W - R + 25, ly, W - R + 42, ly + 4)); ly += 20
svg.append('<circle cx="%d" cy="%d" r="4" fill="white" stroke="#555"/><text x="%d" y="%d">delayed clocks (hollow)</text>' % (W - R + 25, ly, W - R + 42, ly + 4)); ly += 20
svg.append('<text x="%d" y="%d" font-size="10">points: drive, keeper W/L, duty</text>' % (W - R + 15, ly + 4))
svg.append('</svg>')
open(out_svg, 'w').write('\n'.join(svg) + '\n')
print('sweep: %d points, %d working -> %s %s %s' % (len(rows), len(good), out_csv, out_md, out_svg))
