# Damage for the ORFS checks: copy a GDS with the first instance of one cell in the top cell moved right.
# klayout -b -r scripts/orfs_shift.py -rd inp=<gds> -rd out=<gds> -rd top=<cell> -rd cell=<cell> -rd dx=<um>
# Prints "moved <cell> by <dx> um" or exits non-zero when no such instance exists.
import sys
import pya

ly = pya.Layout()
ly.read(inp)
top_cell = ly.cell(top)
target = ly.cell_by_name(cell)
moved = False
for inst in top_cell.each_inst():
    if inst.cell_index == target:
        inst.transform(pya.DTrans(float(dx), 0.0))
        moved = True
        break
if not moved:
    print("no instance of %s in %s" % (cell, top))
    sys.exit(1)
ly.write(out)
print("moved %s by %s um" % (cell, dx))
