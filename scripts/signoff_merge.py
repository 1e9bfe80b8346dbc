# Sign-off merge of a Magic-written GDS (macro or block): every library cell in it is replaced by the cell's own
# GDS, and the nsdm, psdm and npc shapes Magic's `gds write` added in parent cells are taken out, so the result is
# what a flow that streams the placement with the library's GDS (ORFS def2stream, KLayout) would produce.
#
# Usage: python3 signoff_merge.py --gds in.gds --top TOP --out out.gds --cellgds DIR [--kitgds kit.gds]
# Cells (other than TOP) with a DIR/<cell>.gds come from it, cells named sky130_fd_sc_hd__* from the kit's GDS (reference
# macros); any other cell is a parent (macro, tile, routing): its implant shapes are removed, its other shapes kept.
# Prints "replaced N cells, stripped K parent implant shapes (nsdm a, psdm b, npc c)".
import argparse, os, sys
import klayout.db as db

IMPLANTS = {"nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20)}

ap = argparse.ArgumentParser()
ap.add_argument("--gds", required=True)
ap.add_argument("--top", required=True)
ap.add_argument("--out", required=True)
ap.add_argument("--cellgds", required=True)
ap.add_argument("--kitgds", default=None)
a = ap.parse_args()

ly = db.Layout()
ly.read(a.gds)
kit = None
replaced, stripped = 0, {k: 0 for k in IMPLANTS}
lib_cells = set()
for cell in list(ly.each_cell()):
    name = cell.name
    src = None
    if name != a.top and os.path.exists(os.path.join(a.cellgds, name + ".gds")):
        src = os.path.join(a.cellgds, name + ".gds")
        own = db.Layout(); own.read(src)
        ocell = own.cell(name)
    elif name.startswith("sky130_fd_sc_hd__") and a.kitgds:
        if kit is None:
            kit = db.Layout(); kit.read(a.kitgds)
        own, ocell = kit, kit.cell(name)
    else:
        continue
    if ocell is None:
        sys.exit(f"{name} not found in its own GDS")
    cell.clear()                      # shapes and instances as Magic wrote them
    cell.copy_tree(ocell)             # the cell's own GDS (layers mapped by number/datatype)
    lib_cells.add(cell.cell_index())
    replaced += 1

for cell in ly.each_cell():
    if cell.cell_index() in lib_cells:
        continue
    # children created by copy_tree for a library cell belong to it (none today: cells are flat)
    if any(p in lib_cells for p in cell.each_parent_cell()):
        continue
    for k, (l, d) in IMPLANTS.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        stripped[k] += cell.shapes(li).size()
        cell.shapes(li).clear()

if ly.cell(a.top) is None:
    sys.exit(f"top cell {a.top} not in {a.gds}")
ly.write(a.out)
print(f"replaced {replaced} cells, stripped {sum(stripped.values())} parent implant shapes "
      f"(nsdm {stripped['nsdm']}, psdm {stripped['psdm']}, npc {stripped['npc']})")
