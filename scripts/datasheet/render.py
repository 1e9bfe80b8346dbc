# Render one PNG per cell from its GDS for the datasheets, in one KLayout batch session (klayout -zz).
# Usage: klayout -zz -r scripts/datasheet/render.py -rd gds=<dir with <cell>.gds> -rd out=<png dir> -rd cells="<cell> ..."
# Colours from the kit's KLayout layer properties (sky130A.lyp, read from PDK_ROOT); every cell at the same scale
# (px_per_um) so the pictures compare; the frame is the cell's GDS box plus a margin, texts (pin labels) shown.
import os
import pya

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
lyp = os.path.join(pdk, "libs.tech", "klayout", "tech", "sky130A.lyp")
scale = float(globals().get("px_per_um") or 90)   # 90 px/um: the widest cell (12.4 um) about 1150 px
os.makedirs(out, exist_ok=True)
for name in cells.split():
    path = os.path.join(gds, name + ".gds")
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    idx = view.load_layout(path, True)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    ly = view.cellview(idx).layout()
    box = ly.cell(name).dbbox().enlarged(0.2, 0.2)
    view.zoom_box(box)
    png = os.path.join(out, name + ".png")
    view.save_image(png, int(round(box.width() * scale)), int(round(box.height() * scale)))
    print("wrote %s %d bytes" % (png, os.path.getsize(png)))
