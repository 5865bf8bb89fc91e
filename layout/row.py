# Row of four copies of a drawn leaf, for DRC and LVS of its abutment
#
# The copies sit at one pitch in the orientations normal, normal, mirrored,
# normal, which holds every kind of joint between neighbours. The row's ports
# come from its schematic, spice/CELL_row.spice: a port that ends in _0 to _3
# belongs to one copy, any other is a line that the copies share by abutment
# and is labelled once, on the first copy.
import re
import sys
import klayout.db as db

cell_name, pitch = sys.argv[1], float(sys.argv[2])
row_name = f"{cell_name}_row"
source = f"build/layout/{cell_name}.gds"
target = f"build/layout/{row_name}.gds"

# read the row's ports from its schematic
with open(f"spice/{row_name}.spice") as schematic:
    text = schematic.read().replace("\n+", " ")
match = re.search(rf"^\.subckt\s+{row_name}\s+([^\n]*)", text, re.M | re.I)
if not match:
    sys.exit(f"row: spice/{row_name}.spice has no subcircuit {row_name}")
ports = [word for word in match.group(1).split() if "=" not in word]
shared = {port for port in ports if not re.search(r"_[0-3]$", port)}
own = {port for port in ports if port not in shared}

layout = db.Layout()
layout.read(source)
leaf = layout.cell(cell_name)
if leaf is None:
    sys.exit(f"row: {source} has no cell {cell_name}")
row = layout.create_cell(row_name)
step = int(round(pitch / layout.dbu))

# place the copies, the third mirrored about its own vertical axis
orientations = [db.Trans(0, 0), db.Trans(step, 0),
                db.Trans(db.Trans.M90, 3 * step, 0), db.Trans(3 * step, 0)]
for trans in orientations:
    row.insert(db.CellInstArray(leaf.cell_index(), trans))

# copy the leaf's port labels onto the row, renamed for each copy
labelled = set()
for layer in layout.layer_indexes():
    for shape in leaf.shapes(layer).each(db.Shapes.STexts):
        name = shape.text.string
        copies = orientations[:1] if name in shared else orientations
        for copy, trans in enumerate(copies):
            label = name if name in shared else f"{name}_{copy}"
            if label not in shared and label not in own:
                sys.exit(f"row: label {name} of {cell_name} is no port of {row_name}")
            text = shape.text.transformed(trans)
            text.string = label
            row.shapes(layer).insert(text)
            labelled.add(label)

missing = sorted(set(ports) - labelled)
if missing:
    sys.exit(f"row: {row_name} ports without a label in {cell_name}: {' '.join(missing)}")

# write the row and what it holds
options = db.SaveLayoutOptions()
options.select_cell(row.cell_index())
layout.write(target, options)
print(f"row: wrote {target}, four copies of {cell_name} at {pitch} um")
