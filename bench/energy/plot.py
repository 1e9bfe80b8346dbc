#!/usr/bin/env python3
"""Energy per operation against delay of the chains in energy.csv, as an SVG plot with title, axis units and a
legend (standard library only: matplotlib is not on these machines, and SVG carries real text).
One point per style and corner; colour = style (xc red, sr blue, kit black), filled = tt, hollow = ss.
Usage: plot.py energy.csv out.svg [pattern]   (pattern: random (default), worst or idle)"""
import csv
import math
import sys
from xml.sax.saxutils import escape

W, H = 700, 420
LEFT, RIGHT, TOP, BOTTOM = 80, 220, 50, 60          # margins; the legend sits in the right margin
COLOURS = {'xc': '#d01c1c', 'sr': '#1f4fd0', 'kit': '#000000'}
NAMES = {'xc': 'XC-Domino (cross-coupled)', 'sr': 'SR-Domino (single-rail)', 'kit': 'kit nand4/nor4 (static)'}
CORNERS = {'tt': 'tt 1.80 V 25 C (filled)', 'ss': 'ss 1.60 V 100 C (hollow)'}


def ticks(hi):
    """About five round tick values from 0 to hi."""
    step = 10 ** math.floor(math.log10(hi / 4))
    for m in (1, 2, 5, 10):
        if hi / (step * m) <= 5:
            step *= m
            break
    return [i * step for i in range(int(hi / step) + 1)]


def read(src, pattern):
    pts = []
    for r in csv.DictReader(open(src)):
        if r['pattern'] != pattern:
            continue
        try:
            pts.append((r['style'], r['corner'], float(r['delay_ps']), float(r['energy_fJ'])))
        except ValueError:      # a style that did not run has '-' in its row
            pass
    return pts


def svg(pts, pattern):
    xmax = max(p[2] for p in pts) * 1.1
    ymax = max(p[3] for p in pts) * 1.1
    pw, ph = W - LEFT - RIGHT, H - TOP - BOTTOM
    X = lambda v: LEFT + v / xmax * pw
    Y = lambda v: TOP + ph - v / ymax * ph
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" font-size="12">',
           f'<rect width="{W}" height="{H}" fill="white"/>',
           f'<text x="{W / 2}" y="22" text-anchor="middle" font-size="15" font-weight="bold">'
           f'Six-stage chains: energy per operation against delay ({escape(pattern)} data)</text>',
           f'<line x1="{LEFT}" y1="{TOP + ph}" x2="{LEFT + pw}" y2="{TOP + ph}" stroke="black"/>',
           f'<line x1="{LEFT}" y1="{TOP}" x2="{LEFT}" y2="{TOP + ph}" stroke="black"/>']
    for t in ticks(xmax):
        out.append(f'<line x1="{X(t):.1f}" y1="{TOP + ph}" x2="{X(t):.1f}" y2="{TOP + ph + 5}" stroke="black"/>'
                   f'<text x="{X(t):.1f}" y="{TOP + ph + 18}" text-anchor="middle">{t:g}</text>')
    for t in ticks(ymax):
        out.append(f'<line x1="{LEFT - 5}" y1="{Y(t):.1f}" x2="{LEFT}" y2="{Y(t):.1f}" stroke="black"/>'
                   f'<text x="{LEFT - 8}" y="{Y(t) + 4:.1f}" text-anchor="end">{t:g}</text>')
    out.append(f'<text x="{LEFT + pw / 2}" y="{H - 18}" text-anchor="middle">'
               'delay, launch clock edge to capture D settled (ps)</text>')
    out.append(f'<text transform="translate(22 {TOP + ph / 2}) rotate(-90)" text-anchor="middle">'
               'energy per operation (fJ)</text>')
    for st, cor, d, e in pts:
        c = COLOURS.get(st, '#008000')
        fill = c if cor == 'tt' else 'white'
        out.append(f'<circle cx="{X(d):.1f}" cy="{Y(e):.1f}" r="5" fill="{fill}" stroke="{c}" stroke-width="2">'
                   f'<title>{escape(st)} {escape(cor)}: {e:g} fJ, {d:g} ps</title></circle>')
    # legend: styles by colour, corners by fill
    lx, ly = LEFT + pw + 16, TOP + 10
    out.append(f'<text x="{lx}" y="{ly}" font-weight="bold">style</text>')
    for i, st in enumerate(s for s in COLOURS if any(p[0] == s for p in pts)):
        y = ly + 18 * (i + 1)
        out.append(f'<circle cx="{lx + 5}" cy="{y - 4}" r="5" fill="{COLOURS[st]}"/>'
                   f'<text x="{lx + 16}" y="{y}" font-size="11">{escape(NAMES[st])}</text>')
    ly += 18 * 5
    out.append(f'<text x="{lx}" y="{ly}" font-weight="bold">corner</text>')
    for i, cor in enumerate(c for c in CORNERS if any(p[1] == c for p in pts)):
        y = ly + 18 * (i + 1)
        fill = 'gray' if cor == 'tt' else 'white'
        out.append(f'<circle cx="{lx + 5}" cy="{y - 4}" r="5" fill="{fill}" stroke="gray" stroke-width="2"/>'
                   f'<text x="{lx + 16}" y="{y}" font-size="11">{escape(CORNERS[cor])}</text>')
    out.append('</svg>')
    return '\n'.join(out) + '\n'


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    pattern = sys.argv[3] if len(sys.argv) > 3 else 'random'
    pts = read(sys.argv[1], pattern)
    if not pts:
        sys.exit(f'plot.py: no {pattern} points in {sys.argv[1]}')
    open(sys.argv[2], 'w').write(svg(pts, pattern))


main()
