# Stream a routed block the way a sign-off flow does (ORFS def2stream): KLayout reads the routed DEF with the
# tech and cell LEFs, every cell is emptied and filled from the cell's own GDS (no Magic parent cell, so no
# implant patches between cells), routing and vias go to the sky130 GDS layers. The result is what the kit
# deck must find clean.
# Run: klayout -b -r scripts/def_merge.py -rd def=<routed.def> -rd tlef=<tech lef> -rd lef=<cells lef>
#      -rd gds="<cell.gds> ..." -rd top=<block> -rd out=<merged.gds>; prints "merged <n> cells" or exits 1.
import os, sys, tempfile
import klayout.db as db

g = dict(globals())   # the -rd values, read before any name below shadows them
# DEF/LEF layer -> sky130 GDS layer/datatype (drawing); IO pin shapes are drawn metal too
MAP = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
       "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20)}
with tempfile.NamedTemporaryFile("w", suffix=".map", delete=False) as f:
    for l, (n, d) in MAP.items():
        f.write(f"{l} NET,SPNET,VIA,PIN {n} {d}\n")
    mapfile = f.name
opt = db.LoadLayoutOptions()
cfg = opt.lefdef_config
cfg.map_file = mapfile
cfg.read_all_layers = False          # only what the map names: no LEF OBS or outline layers in the GDS
cfg.lef_files = [g["tlef"], g["lef"]]
cfg.produce_cell_outlines = False
ly = db.Layout()
ly.read(g["def"], opt)
top = ly.cell(g["top"])
if top is None:
    print(f"no top cell {g['top']} in the DEF"); sys.exit(1)
# empty every macro cell (keep the router's via cells), then read the cells' own GDS into the same names
for c in ly.each_cell():
    if c.cell_index() != top.cell_index() and not c.name.startswith("VIA"):
        c.clear()
for f in g["gds"].split():
    ly.read(f)
res = db.Layout(); res.dbu = ly.dbu
t = res.create_cell(g["top"])
t.copy_tree(top)
empty = [c.name for c in res.each_cell() if c.is_empty() and c.name != g["top"]]
if empty:
    print("cells without GDS: " + " ".join(sorted(empty))); sys.exit(1)
res.write(g["out"])
os.unlink(mapfile)
print(f"merged {sum(1 for _ in res.each_cell())} cells")
