# Abutment array merged by KLayout from each cell's own GDS (no Magic parent, no added shape): every ordered pair of
# cells in the four orientation combinations N|N, N|MY, MY|N, MY|MY, rows alternately N and MX so that they share
# VPWR and VGND rails, a tap at least every tap pitch. This is how a sign-off flow streams a placement.
#
# Usage: python3 abut_merge.py --build B --cells "c1 c2 ..." --tap voltdom__tap_1 --pitch 25.76 --out x.gds
#        [--top NAME] [--row-um 200] [--subst cell=other.gds ...]
# Widths come from the cells' LEF (build/lef/<cell>.lef, SIZE). --subst reads another GDS for a cell (damage copies);
# its top cell takes the library cell's name. Writes x.gds and x.map ("y0 y1 x0 x1 cell orient" a line, in um).
#
# Pairs: nodes are (cell, orientation); an Euler circuit of the complete directed graph with self-loops on them holds
# every ordered pair with every orientation pair once. The circuit is cut into tap-bounded stretches (the cell before
# a cut is repeated after the tap so that no pair is lost), and stretches are packed into rows of about --row-um;
# the rows are placed twice, so that each appears once as an N row and once as an MX row. The script counts the
# pairs it placed and stops if one is missing.
import argparse, re, sys
import klayout.db as db

ap = argparse.ArgumentParser()
ap.add_argument("--build", required=True)
ap.add_argument("--cells", required=True)
ap.add_argument("--tap", default="voltdom__tap_1")
ap.add_argument("--pitch", type=float, required=True)
ap.add_argument("--height", type=float, default=2.38)
ap.add_argument("--out", required=True)
ap.add_argument("--top", default=None)
ap.add_argument("--row-um", type=float, default=200.0)
ap.add_argument("--subst", action="append", default=[])
a = ap.parse_args()

cells = a.cells.split()
if a.tap not in cells:
    cells.append(a.tap)
subst = dict(s.split("=", 1) for s in a.subst)
top_name = a.top or re.sub(r".*/|\.gds$", "", a.out)

ly = db.Layout()
ly.dbu = 0.001
width = {}
for c in cells:
    lef = open(f"{a.build}/lef/{c}.lef").read()
    m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef)
    width[c] = round(float(m.group(1)) * 1000)
    src = subst.get(c, f"{a.build}/gds/{c}.gds")
    part = db.Layout()
    part.read(src)
    tops = part.top_cells()
    if len(tops) != 1:
        sys.exit(f"{src}: {len(tops)} top cells")
    tops[0].name = c
    # copy the cell tree into the merged layout under its own name
    new = ly.create_cell(c)
    new.copy_tree(tops[0])
h = round(a.height * 1000)

# Hierholzer on nodes (cell, orientation)
nodes = [(c, o) for c in cells for o in ("N", "MY")]
n = len(nodes)
nxt = [0] * n
stack, circuit = [0], []
while stack:
    v = stack[-1]
    if nxt[v] < n:
        stack.append(nxt[v]); nxt[v] += 1
    else:
        circuit.append(v); stack.pop()
seq = [nodes[i] for i in reversed(circuit)]
pairs = len(seq) - 1

limit = round(a.pitch * 1000) - width[a.tap]
stretches, cur, run, prev = [], [], 0, None
for node in seq:
    c = node[0]
    if prev is not None and run + width[c] > limit:
        stretches.append(cur)
        cur, run = [prev], width[prev[0]]
    cur.append(node)
    run = 0 if c == a.tap else run + width[c]
    prev = node
stretches.append(cur)

rows, row, rlen = [], [], 0
for s in stretches:
    sl = sum(width[c] for c, _ in s) + width[a.tap]
    if row and rlen + sl > a.row_um * 1000:
        rows.append(row); row, rlen = [], 0
    row += [(a.tap, "N")] + s; rlen += sl
rows.append(row)
# every row's cells once in an N row and once in an MX row: the rows twice, the second time shifted by one row
# when their number is even, so that row i and its copy have opposite parities (odd rows are MX)
rows = rows + rows if len(rows) % 2 else rows + [rows[0]] + rows

top = ly.create_cell(top_name)
mp = open(re.sub(r"\.gds$", "", a.out) + ".map", "w")
count = 0
for k, r in enumerate(rows):
    r = r + [(a.tap, "N")]
    x = 0
    mx = k % 2 == 1            # odd rows MX-flipped: row k shares VPWR with k-1 (k odd) or VGND (k even)
    for c, o in r:
        w = width[c]
        my = o == "MY"
        if not mx and not my: t = db.Trans(db.Trans.R0, x, k * h)
        elif not mx and my:   t = db.Trans(db.Trans.M90, x + w, k * h)
        elif mx and not my:   t = db.Trans(db.Trans.M0, x, (k + 1) * h)
        else:                 t = db.Trans(db.Trans.R180, x + w, (k + 1) * h)
        top.insert(db.CellInstArray(ly.cell(c).cell_index(), t))
        mp.write(f"{k*h/1000} {(k+1)*h/1000} {x/1000} {(x+w)/1000} {c} {'MX' if mx else 'N'}{'+MY' if my else ''}\n")
        x += w; count += 1
mp.close()

# coverage, counted from what was placed: every (cell,orientation) pair side by side in N rows and in MX rows
want = {(p, q) for p in nodes for q in nodes}
seen = {"N": set(), "MX": set()}
for k, r in enumerate(rows):
    r = r + [(a.tap, "N")]
    for p, q in zip(r, r[1:]):
        seen["MX" if k % 2 else "N"].add((p, q))
for kind in ("N", "MX"):
    miss = want - seen[kind]
    if miss:
        sys.exit(f"{len(miss)} pairs missing in {kind} rows, e.g. {sorted(miss)[:3]}")
ly.write(a.out)
print(f"{top_name}: {count} instances, {len(rows)} rows (N and MX alternating, sharing VPWR and VGND), "
      f"all {len(want)} ordered (cell,orientation) pairs of {len(cells)} cells in N rows and in MX rows")
