# Damaged copies of a cell's own GDS for the abutment check (scripts/abut_check.sh damage); never committed, written
# to build/damage/abut. Usage: python3 abut_damage.py nsdm|diff|npc in.gds out.gds
#   nsdm: the cell's nsdm pulled 0.1 um back from its left edge (x < 0.1 removed)
#   diff: an n+ diffusion 0.30 x 0.40 um placed 0.05 um from the left edge, inside the cell's nsdm band
#   npc:  the cell's npc grown 0.07 um down at its left edge stub (to y 0.72: 0.02 above the nFET gate, npc.4 0.09)
import sys
import klayout.db as db
kind, src, dst = sys.argv[1:4]
ly = db.Layout(); ly.read(src)
c = ly.top_cells()[0]
nsdm = ly.layer(93, 44)
if kind == "nsdm":
    r = db.Region(c.shapes(nsdm)).merged()
    cut = r & db.Region(db.Box(-1000, -1000, 100, 5000))
    if cut.is_empty():
        sys.exit("no nsdm within 0.1 um of the left edge")
    c.shapes(nsdm).clear()
    c.shapes(nsdm).insert(r - cut)
elif kind == "diff":
    c.shapes(ly.layer(65, 20)).insert(db.Box(50, 300, 350, 700))
    c.shapes(nsdm).insert(db.Box(0, 175, 475, 825))
elif kind == "npc":
    c.shapes(ly.layer(95, 20)).insert(db.Box(0, 720, 425, 790))
else:
    sys.exit("kind: nsdm, diff or npc")
ly.write(dst)
print(f"{kind}: {src} -> {dst}")
