# Render docs/row.png: two voltdom rows from the built GDS (build/gds), the upper one MX-flipped sharing VPWR.
# Usage (repo root, cells built): klayout -zz -r scripts/render_row.py  [-rd build=DIR -rd out=FILE]
import os
import pya

top = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
build = globals().get("build") or os.path.join(top, "build")
out = globals().get("out") or os.path.join(top, "docs", "row.png")
pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
H, SITE, DBU = 2.38, 0.46, 0.001

rows = [  # (mirrored, cells left to right)
    (False, ["voltdom__tap_1", "voltdom__decap_4", "voltdom__fill_1", "voltdom__diode_2", "voltdom__fill_2",
             "voltdom__tap_1"]),
    (True,  ["voltdom__tap_1", "voltdom__fill_2", "voltdom__decap_8", "voltdom__fill_1", "voltdom__tap_1"]),
]

def lef_width(name):
    """Cell width from its LEF SIZE line (the FIXED_BBOX; the GDS bbox includes the nwell overhang)."""
    with open(os.path.join(build, "lef", name + ".lef")) as f:
        for line in f:
            if line.split()[:1] == ["SIZE"]:
                return float(line.split()[1])
    raise RuntimeError("no SIZE in LEF of " + name)


ly = pya.Layout()
ly.dbu = DBU
for name in sorted({c for _, cs in rows for c in cs}):
    ly.read(os.path.join(build, "gds", name + ".gds"))
arr = ly.create_cell("voltdom_row_demo")
for i, (mx, cells) in enumerate(rows):
    x = 0.0
    for name in cells:
        c = ly.cell(name)
        if mx:  # MX: mirror about the x axis, then move up so its VPWR rail lies on row 0's VPWR at y = H
            t = pya.DCplxTrans(1.0, 0.0, True, pya.DVector(x, 2 * H))
        else:
            t = pya.DCplxTrans(1.0, 0.0, False, pya.DVector(x, 0.0))
        arr.insert(pya.DCellInstArray(c.cell_index(), t))
        x += lef_width(name)
arr_gds = os.path.join(build, "gds", "voltdom_row_demo.gds")
ly.write(arr_gds)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(arr_gds, True)
lyp = os.path.join(pdk, "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
box = arr.dbbox().enlarged(0.3, 0.3)
view.zoom_box(box)
px = 900  # ~140 px per um
view.save_image(out, px, int(px * box.height() / box.width()))
print("wrote", out, os.path.getsize(out), "bytes")
