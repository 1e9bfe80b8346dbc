#!/usr/bin/env python3
"""Is any of our cells equal to a kit cell?  KLayout XOR of diff, tap, poly, li1 and met1 (issue 5).

  kit_xor.py check --out RES [--kit-gds G[:CELL]] [--no-pdk] [--align ll|vgnd|both] OURS.gds[:CELL] ...
      one line per our cell: "PASS kit-xor-<cell> ..." when no kit cell is equal to it,
      "FAIL kit-xor-<cell> equal to <kit cell> (<alignment>)" otherwise.
  kit_xor.py bite --work DIR --out RES --ours OURS.gds [--ours OURS2.gds ...]
      the check's own tests (kit cell vs itself, renamed/shifted copies, changed copies of our cell);
      copies are generated into DIR (a build directory) and never kept in the repository.

Kit cells: every cell of sky130_fd_sc_hd and sky130_fd_sc_hdll, GDS read from
$PDK_ROOT/$PDK/libs.ref/<lib>/gds/*.gds, else $PDK_ROOT/<lib>/gds/*.gds (where this PDK install keeps hdll).
A missing library is an error (FAIL), never a silent pass.

Cell boundary: prBoundary 235/4 (ours), else the kit's 236/0 box, else its areaid.standardc 81/4 box,
else the kit LEF's ORIGIN/SIZE.
VGND rail centre line: y centre of the met1 rail under each "VGND" label (at the label's x).
Alignments of a kit cell K against our cell O (translations of K, duplicates dropped):
  ll   : K's boundary lower-left onto O's boundary lower-left;
  vgnd : K's boundary left edge onto O's, K's VGND rail centre line onto O's (every VGND rail of K,
         so double-height kit cells are tried at both rails).
Equal: for every layer, (K moved & W) XOR (O & W) is empty, W = O's boundary box (our cell's area).
No prefilter: every pair and every alignment is XORed on every layer (the smallest XOR area is reported).
"""
import glob
import os
import re
import sys
import time

try:
    import klayout.db as db
except ImportError:  # run inside klayout -b -r
    import pya as db

LAYERS = [("li1", 67, 20), ("met1", 68, 20), ("poly", 66, 20), ("diff", 65, 20), ("tap", 65, 44)]
PRB = (235, 4)        # Magic's prBoundary (ours)
KITB = (236, 0)       # kit cell boundary
STDC = (81, 4)        # areaid.standardc: the kit's cell area (cells without 236/0)
MET1_TEXT = [(68, 5), (68, 16), (68, 20)]
KIT_LIBS = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]
DBU = 0.001


class Cell:
    def __init__(self, name, lib, box, regions, vgnd):
        self.name, self.lib, self.box, self.regions, self.vgnd = name, lib, box, regions, vgnd


def pdk_lib_files(lib, sub, pattern):
    root, pdk = os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A")
    for d in (os.path.join(root, pdk, "libs.ref", lib, sub), os.path.join(root, lib, sub)):
        files = sorted(glob.glob(os.path.join(d, pattern)))
        if files:
            return files
    return []


def lef_boxes(files):
    """MACRO name -> Box (dbu) from ORIGIN and SIZE."""
    out = {}
    for f in files:
        name, ox, oy = None, 0.0, 0.0
        for line in open(f, errors="replace"):
            w = line.split()
            if not w:
                continue
            if w[0] == "MACRO":
                name, ox, oy = w[1], 0.0, 0.0
            elif name and w[0] == "ORIGIN":
                ox, oy = float(w[1]), float(w[2])
            elif name and w[0] == "SIZE":
                sx, sy = float(w[1]), float(w[3])
                out[name] = db.Box(round(-ox / DBU), round(-oy / DBU), round((sx - ox) / DBU), round((sy - oy) / DBU))
    return out


def read_layout(path):
    ly = db.Layout()
    ly.read(path)
    if abs(ly.dbu - DBU) > 1e-9:
        raise SystemExit("%s: dbu %g, expected %g" % (path, ly.dbu, DBU))
    return ly


def rec_region(ly, cell, layer, box=None):
    li = ly.find_layer(*layer)
    if li is None:
        return db.Region()
    if box is None:
        return db.Region(cell.begin_shapes_rec(li))
    return db.Region(db.RecursiveShapeIterator(ly, cell, li, box, True))


def vgnd_centres(ly, cell, met1):
    """y centre of the met1 rail under each VGND label (dbu), one per distinct rail."""
    ys = set()
    seen = set()
    for lay in MET1_TEXT:
        li = ly.find_layer(*lay)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string == "VGND":
                p = it.trans() * sh.text_pos
                if p.y not in seen:
                    seen.add(p.y)
                    strip = db.Region(db.Box(p.x - 1, p.y - 2000, p.x + 1, p.y + 2000))
                    for poly in (met1 & strip).each_merged():
                        b = poly.bbox()
                        if b.bottom <= p.y <= b.top:
                            ys.add((b.bottom + b.top) // 2 if (b.bottom + b.top) % 2 == 0 else (b.bottom + b.top) / 2)
            it.next()
    return sorted(ys)


def load_cells(path, lib, names=None, lefbox=None, xspan=None):
    """Cells of one GDS. names: only these (else every cell). xspan: keep only shapes from the boundary's
    left edge to left + xspan (dbu; big aggregate kit cells), enough for every alignment used here."""
    ly = read_layout(path)
    cells = []
    todo = [ly.cell(n) for n in names] if names else list(ly.each_cell())
    for c in todo:
        if c is None:
            raise SystemExit("%s: no cell %s" % (path, names))
        box = None
        for lay in (PRB, KITB, STDC):
            li = ly.find_layer(*lay)
            if li is not None and not c.bbox_per_layer(li).empty():
                box = c.bbox_per_layer(li)
                break
        if box is None and lefbox and c.name in lefbox:
            box = lefbox[c.name]
        if box is None:
            raise SystemExit("%s: cell %s has no boundary (235/4, 236/0, 81/4 or LEF SIZE)" % (path, c.name))
        clip = None
        if xspan is not None:
            bb = c.bbox()
            clip = db.Box(box.left - 10, bb.bottom, box.left + xspan + 10, bb.top)
        regions = {n: rec_region(ly, c, (l, d), clip).merged() for n, l, d in LAYERS}
        met1 = rec_region(ly, c, (68, 20))
        cells.append(Cell(c.name, lib, box, regions, vgnd_centres(ly, c, met1)))
    return cells


def load_kit(xspan, extra=(), pdk=True):
    kit, errors, counts = [], [], {}
    if pdk:
        for lib in KIT_LIBS:
            gds = pdk_lib_files(lib, "gds", "*.gds")
            if not gds:
                errors.append("no GDS of %s under $PDK_ROOT" % lib)
                continue
            lefb = lef_boxes(pdk_lib_files(lib, "lef", "*.lef"))
            n0 = len(kit)
            for g in gds:
                kit += load_cells(g, lib, lefbox=lefb, xspan=xspan)
            counts[lib] = len(kit) - n0
            if counts[lib] == 0:
                errors.append("no cells in %s GDS" % lib)
    for spec in extra:
        g, _, cname = spec.partition(":")
        kit += load_cells(g, "extra", [cname] if cname else None, xspan=xspan)
        counts["extra"] = counts.get("extra", 0) + 1
    return kit, counts, errors


def alignments(o, k, mode):
    """[(label, dx, dy)] translations of k onto o, duplicates dropped."""
    out, seen = [], set()
    dx = o.box.left - k.box.left
    cand = []
    if mode in ("ll", "both"):
        cand.append(("ll", dx, o.box.bottom - k.box.bottom))
    if mode in ("vgnd", "both"):
        for vo in o.vgnd:
            for vk in k.vgnd:
                cand.append(("vgnd@%g" % (vk * DBU), dx, vo - vk))
    for lab, x, y in cand:
        if y != int(y):
            continue  # half-dbu centre: cannot be an exact match on the grid
        key = (x, int(y))
        if key in seen:
            out[[i for i, a in enumerate(out) if (a[1], a[2]) == key][0]][0] += "+" + lab
            continue
        seen.add(key)
        out.append([lab, x, int(y)])
    return out


def xor_at(ours_w, win, k, dx, dy):
    """(equal, XOR area in dbu^2 summed over the layers) of k moved by (dx, dy) against our cell."""
    t = db.Trans(dx, dy)
    equal, area = True, 0
    for n, _, _ in LAYERS:
        x = (k.regions[n].transformed(t) & win) ^ ours_w[n]
        if not x.is_empty():
            equal = False
            area += x.area()
    return equal, area


def compare(ours, kit, mode):
    """[(our cell, [(kit cell, alignment)], kit cells, translations, closest (area, kit cell, alignment))]"""
    res = []
    for o in ours:
        win = db.Region(o.box)
        ours_w = {n: o.regions[n] & win for n, _, _ in LAYERS}
        hits, ntr, best = [], 0, None
        for k in kit:
            for lab, dx, dy in alignments(o, k, mode):
                ntr += 1
                eq, area = xor_at(ours_w, win, k, dx, dy)
                if eq:
                    hits.append((k.name, lab))
                elif best is None or area < best[0]:
                    best = (area, k.name, lab)
        res.append((o, hits, len(kit), ntr, best))
    return res


def load_ours(specs):
    ours = []
    for spec in specs:
        g, _, cname = spec.partition(":")
        ly = read_layout(g)
        if not cname:
            tops = ly.top_cells()
            if len(tops) != 1:
                raise SystemExit("%s: %d top cells, name one as FILE:CELL" % (g, len(tops)))
            cname = tops[0].name
        ours += load_cells(g, "ours", [cname])
    return ours


def run_check(specs, out, extra=(), pdk=True, mode="both"):
    t0 = time.time()
    ours = load_ours(specs)
    xspan = max(o.box.width() for o in ours)
    kit, counts, errors = load_kit(xspan, extra, pdk)
    lines = []
    for o in ours:
        if not o.vgnd and mode != "ll":
            errors.append("%s has no VGND label on met1" % o.name)
    if errors:
        for o in ours:
            lines.append("FAIL kit-xor-%s %s" % (o.name, "; ".join(errors)))
    else:
        nk = ", ".join("%s %d" % kv for kv in counts.items())
        for o, hits, nkit, ntr, best in compare(ours, kit, mode):
            if hits:
                lines.append("FAIL kit-xor-%s equal to %s" % (o.name, ", ".join("%s (%s)" % h for h in hits)))
            else:
                close = "; closest %s (%s), XOR %.4f um2" % (best[1], best[2], best[0] * DBU * DBU) if best else ""
                lines.append("PASS kit-xor-%s differs from all %d kit cells (%s), %d translations (%s)%s"
                             % (o.name, nkit, nk, ntr, mode, close))
    if out:
        with open(out, "w") as f:
            f.write("\n".join(lines) + "\n")
    sys.stderr.write("kit_xor: %d cells x %d kit cells in %.1f s\n" % (len(ours), len(kit), time.time() - t0))
    return lines


# ---------------------------------------------------------------- bite tests
def copy_cell(src_gds, src_name, dst_gds, dst_name, move=(0, 0), geom_dy=0, height=None, edit=None):
    """Flattened copy of src_name renamed dst_name, every layer moved by `move` (+ geom_dy in y for the
    geometry), kit boundary 236/0 dropped, prBoundary 235/4 drawn at the moved boundary with `height`."""
    ly = read_layout(src_gds)
    c = ly.cell(src_name)
    box = None
    for lay in (PRB, KITB):
        li = ly.find_layer(*lay)
        if li is not None and not c.bbox_per_layer(li).empty():
            box = c.bbox_per_layer(li)
            break
    out = db.Layout()
    out.dbu = ly.dbu
    oc = out.create_cell(dst_name)
    t = db.Trans(move[0], move[1] + geom_dy)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in (PRB, KITB):
            continue
        ol = out.layer(info)
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            oc.shapes(ol).insert(it.shape(), db.ICplxTrans(t) * it.trans())
            it.next()
    h = height if height is not None else box.height()
    oc.shapes(out.layer(*PRB)).insert(db.Box(box.left, box.bottom, box.right, box.bottom + h).moved(move[0], move[1]))
    if edit:
        edit(out, oc)
    out.write(dst_gds)
    return dst_gds


def nudge(layer, dx):
    """edit: move the largest shape of one layer by dx dbu (a 5 nm change)."""
    def f(ly, c):
        li = ly.find_layer(*layer)
        best = max(c.shapes(li).each(), key=lambda s: s.bbox().area())
        best.transform(db.Trans(dx, 0))
    return f


def add_shape(layer, box):
    def f(ly, c):
        c.shapes(ly.layer(*layer)).insert(box)
    return f


def run_bite(work, out, ours_gds):
    os.makedirs(work, exist_ok=True)
    hd = pdk_lib_files("sky130_fd_sc_hd", "gds", "*.gds")
    hdll = pdk_lib_files("sky130_fd_sc_hdll", "gds", "*.gds")
    lines = []

    def expect(name, what, res, want_equal, must_name=None, must_align=None):
        # res: lines of run_check for exactly one cell
        line = res[0]
        got_equal = line.startswith("FAIL") and " equal to " in line
        ok = got_equal == want_equal
        if ok and must_name:
            ok = (must_name + " (") in line
        if ok and must_align:
            ok = re.search(re.escape(must_name) + r" \([^)]*" + must_align, line) is not None
        got = line.split(" ", 2)[2] if line.startswith(("PASS kit-xor-", "FAIL kit-xor-")) else line
        lines.append("%s kit-xor-bite-%s %s: want %s, got: %s" % ("PASS" if ok else "FAIL", name, what,
                     "equal" + (" to " + must_name if must_name else "") + (" at " + must_align if must_align else "")
                     if want_equal else "no equal cell", got))

    if not hd or not hdll:
        lines.append("FAIL kit-xor-bite kit GDS missing (hd %s, hdll %s)" % (hd, hdll))
    else:
        # 1. a kit cell against the whole kit, itself included: equal (hd and hdll)
        for g, cname in ((hd[0], "sky130_fd_sc_hd__nand4_1"), (hdll[0], "sky130_fd_sc_hdll__a21oi_1")):
            expect("self-" + cname.split("__")[0].split("_")[-1], "%s vs the kit" % cname,
                   run_check(["%s:%s" % (g, cname)], None), True, cname, "ll")
        # 2. renamed copy moved onto our grid (5 sites, 2 rows up), boundary our row height 2.38
        src = "sky130_fd_sc_hd__a21oi_1"
        g2 = copy_cell(hd[0], src, os.path.join(work, "voltdom__kitcopy_1.gds"), "voltdom__kitcopy_1",
                       move=(2300, 4760), height=2380)
        expect("shifted", "renamed copy of %s at (2.30, 4.76), 2.38 row" % src, run_check([g2], None), True, src, "ll")
        # 3. the same, the kit's 2.72 row centred in our 2.38 boundary (VGND 0.17 below it): found by VGND only
        g3 = copy_cell(hd[0], src, os.path.join(work, "voltdom__kitcopy_2.gds"), "voltdom__kitcopy_2",
                       move=(2300, 4760), geom_dy=-170, height=2380)
        expect("recentred", "copy of %s centred in a 2.38 row" % src, run_check([g3], None), True, src, "vgnd")
        expect("recentred-ll", "the same copy, lower-left alignment only (must miss)",
               run_check([g3], None, mode="ll"), False)
        # 4. an hdll cell copied the same way
        srcl = "sky130_fd_sc_hdll__nand2_1"
        g4 = copy_cell(hdll[0], srcl, os.path.join(work, "voltdom__kitcopy_3.gds"), "voltdom__kitcopy_3",
                       move=(920, 0), height=2380)
        expect("shifted-hdll", "renamed copy of %s on our grid" % srcl, run_check([g4], None), True, srcl, "ll")
    # 5. our cell against itself as the only reference: equal; with met1 outside its area: still equal;
    #    one shape of one layer moved 5 nm: not equal (each layer, on the first of our cells that has it)
    ours = []
    for g in ours_gds:
        ly = read_layout(g)
        ours.append((g, ly, ly.top_cells()[0]))
    g0, _, c0 = ours[0]
    ref0 = ["%s:%s" % (g0, c0.name)]
    expect("ours-self", "%s vs itself" % c0.name, run_check([g0], None, ref0, pdk=False), True, c0.name)
    g = copy_cell(g0, c0.name, os.path.join(work, "voltdom__xorfar_1.gds"), "voltdom__xorfar_1",
                  edit=add_shape((68, 20), db.Box(0, 3000, 400, 3400)))
    expect("outside", "%s with met1 added outside its area (still equal)" % c0.name,
           run_check([g], None, ref0, pdk=False), True, c0.name)
    # the layers the issue names, written out here (not taken from LAYERS, so a layer dropped there fails)
    for n, l, d in (("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)):
        has = [(g, c) for g, ly, c in ours if ly.find_layer(l, d) is not None and not c.shapes(ly.find_layer(l, d)).is_empty()]
        if not has:
            lines.append("FAIL kit-xor-bite-changed-%s none of %s has a %s shape to change"
                         % (n, " ".join(c.name for _, _, c in ours), n))
            continue
        g, c = has[0]
        gc = copy_cell(g, c.name, os.path.join(work, "voltdom__xorchg_%s.gds" % n), "voltdom__xorchg_" + n,
                       edit=nudge((l, d), 5))
        expect("changed-" + n, "%s with one %s shape moved 5 nm (not equal)" % (c.name, n),
               run_check([gc], None, ["%s:%s" % (g, c.name)], pdk=False), False)
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return lines


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check")
    c.add_argument("--out")
    c.add_argument("--kit-gds", action="append", default=[])
    c.add_argument("--no-pdk", action="store_true")
    c.add_argument("--align", choices=["ll", "vgnd", "both"], default="both")
    c.add_argument("ours", nargs="+")
    b = sub.add_parser("bite")
    b.add_argument("--work", required=True)
    b.add_argument("--out", required=True)
    b.add_argument("--ours", required=True, action="append", help="our cell GDS (repeat; the first is the main one)")
    a = ap.parse_args(argv)
    if a.cmd == "check":
        lines = run_check(a.ours, a.out, a.kit_gds, not a.no_pdk, a.align)
    else:
        lines = run_bite(a.work, a.out, a.ours)
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
