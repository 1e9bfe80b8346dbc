# Compare every pin of a library LEF with the cells' layout: each LEF pin RECT must lie on drawn shapes
# of its layer in the cell's GDS (Magic's output), the shapes it lies on must carry that pin's label and no
# other pin's label, and every pin label of the layout must be covered by a RECT of its pin.
# A pin whose label is on another layer (VPWR/VGND: label on met1, li1 joined by mcons) may have RECTs
# on unlabelled shapes of this layer, never on a shape with another pin's label.
# Wells: an nwell RECT must lie on drawn nwell; a well pin's label must lie inside one of its RECTs.
# Run: klayout -b -r scripts/lef_pins.py -rd lef=<lib.lef> -rd gds=<dir with <cell>.gds> -rd out=<res file>
#      -rd name=<check name>; writes one PASS line or FAIL lines (one per problem, first 20) to out.
import re, klayout.db as db

LAYERS = {  # LEF layer: (drawing, label) GDS layer/datatype of sky130
    "li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5)), "met2": ((69, 20), (69, 5)),
    "met3": ((70, 20), (70, 5)), "met4": ((71, 20), (71, 5)), "met5": ((72, 20), (72, 5)),
    "nwell": ((64, 20), (64, 5)), "pwell": (None, (64, 59)),
}

def parse_lef(path):
    macros, cur, pin, layer, in_obs = {}, None, None, None, False
    for raw in open(path):
        t = raw.split("#")[0].strip()
        m = re.match(r"MACRO (\S+)", t)
        if m: cur = macros.setdefault(m.group(1), {}); pin = None; in_obs = False; continue
        if cur is None: continue
        m = re.match(r"PIN (\S+)", t)
        if m: pin = cur.setdefault(m.group(1), []); in_obs = False; continue
        if t == "OBS": pin = None; in_obs = True; continue
        m = re.match(r"LAYER (\S+)", t)
        if m: layer = m.group(1); continue
        m = re.match(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", t)
        if m and pin is not None and not in_obs:
            pin.append((layer, [float(v) for v in m.groups()]))
    return macros

def um(ly, v): return int(round(v / ly.dbu))

lef, gdsdir, out, name = globals()["lef"], globals()["gds"], globals()["out"], globals()["name"]
macros = parse_lef(lef)
fails, nrect = [], 0
for cell, pins in sorted(macros.items()):
    ly = db.Layout()
    try: ly.read("%s/%s.gds" % (gdsdir, cell))
    except Exception as e: fails.append("%s: no GDS (%s)" % (cell, e)); continue
    top = ly.cell(cell) or ly.top_cell()
    draw, labels = {}, {}
    for lname, (d, l) in LAYERS.items():
        draw[lname] = db.Region(top.begin_shapes_rec(ly.layer(*d))).merged() if d else None
        labels[lname] = []
        for it in top.begin_shapes_rec(ly.layer(*l)):
            s = it.shape()
            if s.is_text():
                labels[lname].append((s.text_string, it.trans() * db.Point(s.text.x, s.text.y)))
    for pname, rects in pins.items():
        for lname, r in rects:
            nrect += 1
            if lname not in LAYERS: fails.append("%s/%s: layer %s unknown" % (cell, pname, lname)); continue
            box = db.Box(um(ly, r[0]), um(ly, r[1]), um(ly, r[2]), um(ly, r[3]))
            where = "%s/%s %s %s" % (cell, pname, lname, " ".join("%.3f" % v for v in r))
            if draw[lname] is None: continue          # pwell: only the label test below
            rr = db.Region(box)
            if not (rr - draw[lname]).is_empty():
                fails.append("%s not on drawn %s" % (where, lname)); continue
            if lname == "nwell": continue
            shapes = draw[lname].interacting(rr)
            names = set(n for n, p in labels[lname] if shapes.interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count() > 0)
            own = [n for n, _ in labels[lname] if n == pname]
            if not names and not own:
                continue   # a pin labelled on another layer (rails: label on met1, li1 joined by mcons)
            if pname not in names: fails.append("%s lies on a shape without label %s (labels: %s)" % (where, pname, ",".join(sorted(names)) or "none"))
            elif names - {pname}: fails.append("%s lies on a shape also labelled %s" % (where, ",".join(sorted(names - {pname}))))
    # every pin label in the layout is covered by a RECT of that pin on the label's layer
    for lname in LAYERS:
        for n, p in labels[lname]:
            if n not in pins: continue
            boxes = [db.Box(um(ly, r[0]), um(ly, r[1]), um(ly, r[2]), um(ly, r[3])) for l2, r in pins[n] if l2 == lname]
            if not any(b.contains(p) for b in boxes):
                fails.append("%s/%s: layout label on %s at %.3f,%.3f not covered by the LEF pin" % (cell, n, lname, p.x * ly.dbu, p.y * ly.dbu))
with open(out, "w") as f:
    if fails:
        for line in fails[:20]: f.write("FAIL %s %s\n" % (name, line))
    else:
        f.write("PASS %s %d macros, %d pin rects on their layout shapes (labels match), %s\n" % (name, len(macros), nrect, lef))
