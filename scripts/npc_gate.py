# npc.4 (npc to gate spacing 0.09, no overlap), a kit rule checked by neither the KLayout deck nor Magic: counts the
# places where npc comes within 0.09 um of a transistor gate (poly over diff) in a GDS, flattened.
# Usage: python3 npc_gate.py in.gds top  -> prints the count
import sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
c = ly.cell(sys.argv[2])
def region(l, d):
    li = ly.find_layer(l, d)
    return db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
gate = region(66, 20) & region(65, 20)
npc = region(95, 20)
n = (npc & gate).count() + npc.separation_check(gate, round(0.09 / ly.dbu)).count()
print(n)
