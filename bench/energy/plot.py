#!/usr/bin/env python3
"""Energy-vs-delay plot of reports/energy.csv (pattern random) as a small PNG, written with the standard library
only (zlib): matplotlib is not installed here. Axes with tick marks, a tiny built-in digit font for the tick
labels; markers: xc red, sr blue, kit black; tt filled, ss hollow (legend in reports/energy.md).
Usage: plot.py energy.csv out.png ?pattern?"""
import sys, zlib, struct, csv, math

W, H, L, Bm, Tm, Rm = 420, 300, 52, 34, 12, 12
img = [[(255, 255, 255)] * W for _ in range(H)]

def px(x, y, c):
    if 0 <= x < W and 0 <= y < H:
        img[y][x] = c

def line(x0, y0, x1, y1, c):
    n = max(abs(x1 - x0), abs(y1 - y0), 1)
    for i in range(n + 1):
        px(round(x0 + (x1 - x0) * i / n), round(y0 + (y1 - y0) * i / n), c)

FONT = {  # 3x5 glyphs, rows top to bottom
    '0': ['111', '101', '101', '101', '111'], '1': ['010', '110', '010', '010', '111'], '2': ['111', '001', '111', '100', '111'],
    '3': ['111', '001', '111', '001', '111'], '4': ['101', '101', '111', '001', '001'], '5': ['111', '100', '111', '001', '111'],
    '6': ['111', '100', '111', '101', '111'], '7': ['111', '001', '001', '001', '001'], '8': ['111', '101', '111', '101', '111'],
    '9': ['111', '101', '111', '001', '111'], '.': ['000', '000', '000', '000', '010'], ' ': ['000'] * 5,
    'E': ['111', '100', '110', '100', '111'], 'f': ['011', '100', '110', '100', '100'], 'J': ['001', '001', '001', '101', '111'],
    'p': ['110', '101', '110', '100', '100'], 's': ['011', '100', '010', '001', '110'], 'd': ['001', '001', '011', '101', '011'],
    'e': ['010', '101', '111', '100', '011'], 'l': ['110', '010', '010', '010', '111'], 'a': ['011', '001', '011', '101', '011'],
    'y': ['101', '101', '011', '001', '110'], 'x': ['000', '101', '010', '010', '101'], 'c': ['000', '011', '100', '100', '011'],
    'r': ['000', '101', '110', '100', '100'], 'k': ['100', '101', '110', '101', '101'], 'i': ['010', '000', '010', '010', '010'],
    't': ['010', '111', '010', '010', '011'], '/': ['001', '001', '010', '100', '100'], 'S': ['011', '100', '010', '001', '110'],
    's': ['011', '100', '010', '001', '110'],
}

def text(x, y, s, c=(0, 0, 0), sc=2):
    for ch in s:
        g = FONT.get(ch, FONT[' '])
        for r, row in enumerate(g):
            for q, b in enumerate(row):
                if b == '1':
                    for a in range(sc):
                        for bb in range(sc):
                            px(x + q * sc + a, y + r * sc + bb, c)
        x += 4 * sc

def nice(lo, hi):
    span = hi - lo
    step = 10 ** math.floor(math.log10(span / 4))
    for m in (1, 2, 5, 10):
        if span / (step * m) <= 5:
            step *= m
            break
    t = math.floor(lo / step) * step
    ticks = []
    while t <= hi + 1e-9:
        if t >= lo - 1e-9:
            ticks.append(t)
        t += step
    return ticks

def main():
    src, out = sys.argv[1], sys.argv[2]
    pat = sys.argv[3] if len(sys.argv) > 3 else 'random'
    pts = []
    for r in csv.DictReader(open(src)):
        if r['pattern'] != pat:
            continue
        try:
            pts.append((r['style'], r['corner'], float(r['delay_ps']), float(r['energy_fJ'])))
        except ValueError:
            pass
    if not pts:
        sys.exit('no points')
    xs = [p[2] for p in pts]; ys = [p[3] for p in pts]
    x0, x1 = 0, max(xs) * 1.1
    y0, y1 = 0, max(ys) * 1.1
    X = lambda v: round(L + (v - x0) / (x1 - x0) * (W - L - Rm))
    Y = lambda v: round(H - Bm - (v - y0) / (y1 - y0) * (H - Bm - Tm))
    k = (0, 0, 0)
    line(L, H - Bm, W - Rm, H - Bm, k); line(L, H - Bm, L, Tm, k)
    for t in nice(x0, x1):
        line(X(t), H - Bm, X(t), H - Bm + 4, k); s = '%g' % t; text(X(t) - len(s) * 4, H - Bm + 7, s)
    for t in nice(y0, y1):
        line(L - 4, Y(t), L, Y(t), k); s = '%g' % t; text(L - 6 - len(s) * 8, Y(t) - 5, s)
    text(W - Rm - 8 * 8, H - 12, 'delay ps', sc=2)
    text(4, 2, 'E fJ', sc=2)
    col = {'xc': (220, 30, 30), 'sr': (30, 60, 220), 'kit': (0, 0, 0)}
    for i, st in enumerate(('xc', 'sr', 'kit')):
        text(W - Rm - 40, Tm + 4 + i * 14, st, col[st])
    for st, cor, d, e in pts:
        cx, cy = X(d), Y(e); c = col.get(st, (0, 150, 0))
        for a in range(-5, 6):
            for b in range(-5, 6):
                r2 = a * a + b * b
                if (cor == 'tt' and r2 <= 25) or (cor != 'tt' and 16 <= r2 <= 30):
                    px(cx + a, cy + b, c)
    raw = b''.join(b'\x00' + bytes(v for p in row for v in p) for row in img)
    def chunk(t, d):
        return struct.pack('>I', len(d)) + t + d + struct.pack('>I', zlib.crc32(t + d) & 0xffffffff)
    png = b'\x89PNG\r\n\x1a\n' + chunk(b'IHDR', struct.pack('>IIBBBBB', W, H, 8, 2, 0, 0, 0)) + \
        chunk(b'IDAT', zlib.compress(raw, 9)) + chunk(b'IEND', b'')
    open(out, 'wb').write(png)

main()
