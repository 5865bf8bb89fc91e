# Add EXTBlock to every rppd that Magic wrote
#
# Magic writes rppd without EXTBlock (111/0). The kit's PCell draws it 0.18 um
# beyond the resistor's poly, which is what the box below repeats.
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

# box each resistor's poly in its own cell
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.begin_shapes_rec(poly))
    if body.is_empty():
        sys.exit(f"{path}: {cell.name} has no poly")
    cell.shapes(extblock).clear()
    cell.shapes(extblock).insert(body.bbox().enlarged(grow, grow))
    count += 1

layout.write(path)
print(f"extblock: {count} resistors in {path}")
