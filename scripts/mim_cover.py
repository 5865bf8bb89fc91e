# MIM cover of matched halves

# KLayout runs no Tcl, so this script is Python, run with $PYTHON_EXE.
#
#   mim_cover.py GDS CELL NAME pair GATE_NET_A GATE_NET_B
#   mim_cover.py GDS CELL NAME mirror LENGTH_UM
#
# A pair's halves are the gates on two labelled nets. A mirror's halves are
# the gates of the given length on the diode's gate net: the diode fingers,
# whose gate net is also one of their two diffusions, and the fingers whose
# gate net is neither.
import sys

import klayout.db as db

LIMIT = 0.01

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
MIM = (36, 0)
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
TEXTS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25), (67, 0): (67, 25),
         (126, 0): (126, 25)}


def fail(message):
    print(f"mim_cover: FAIL {message}")
    sys.exit(1)


def usage():
    fail("usage: mim_cover.py GDS CELL NAME pair NET_A NET_B | mirror LENGTH_UM")


if len(sys.argv) < 6:
    usage()
path, cell_name, name, kind = sys.argv[1:5]
if kind == "pair" and len(sys.argv) == 7:
    net_a, net_b = sys.argv[5:7]
elif kind == "mirror" and len(sys.argv) == 6:
    try:
        length = float(sys.argv[5])
    except ValueError:
        usage()
else:
    usage()

# read the cell
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail(f"{path}: cannot read: {error}")
cell = layout.cell(cell_name)
if cell is None:
    fail(f"{path} holds no cell {cell_name}")
dbu = layout.dbu


def index(key):
    found = layout.find_layer(*key)
    return found if found is not None else layout.layer(*key)


def flat(key):
    return db.Region(cell.begin_shapes_rec(index(key))).merged()


for key, label in ((ACTIV, "Activ"), (GATPOLY, "GatPoly"), (CONT, "Cont"), (MIM, "MIM")):
    if flat(key).is_empty():
        fail(f"{cell_name} has nothing on {label} ({key[0]}/{key[1]})")

# connect diffusion, poly and the metal stack, with the port labels
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
active = l2n.make_layer(index(ACTIV), "active")
poly = l2n.make_layer(index(GATPOLY), "poly")
cont = l2n.make_layer(index(CONT), "cont")
diffusion = active - poly
l2n.register(diffusion, "diffusion")
stack = [l2n.make_layer(index(key), f"stack{key[0]}") for key in STACK]
for region in [diffusion, poly] + stack:
    l2n.connect(region)
l2n.connect(diffusion, cont)
l2n.connect(poly, cont)
l2n.connect(cont, stack[0])
for lower, upper in zip(stack, stack[1:]):
    l2n.connect(lower, upper)
for key, text_key in TEXTS.items():
    texts = l2n.make_text_layer(index(text_key), f"text{text_key[0]}")
    l2n.connect(stack[STACK.index(key)], texts)
l2n.extract_netlist()


def net_at(region, x, y):
    net = l2n.probe_net(region, db.Point(int(round(x)), int(round(y))))
    return None if net is None else (net.cluster_id, net.name or "")


# each gate with its gate net, its two diffusion nets and its length
gates = []
for polygon in (flat(GATPOLY) & flat(ACTIV)).each():
    box = polygon.bbox()
    center_x, center_y = box.center().x, box.center().y
    step = 0.05 / dbu
    across = (net_at(diffusion, box.left - step, center_y), net_at(diffusion, box.right + step, center_y))
    gate_length = box.width()
    if None in across:
        across = (net_at(diffusion, center_x, box.bottom - step), net_at(diffusion, center_x, box.top + step))
        gate_length = box.height()
    gate_net = net_at(poly, center_x, center_y)
    gates.append({"polygon": polygon, "gate": gate_net, "diffusion": across, "length": gate_length * dbu})

# choose the halves
if kind == "pair":
    half_a = [gate for gate in gates if gate["gate"] and gate["gate"][1] == net_a]
    half_b = [gate for gate in gates if gate["gate"] and gate["gate"][1] == net_b]
    labels = (net_a, net_b)
else:
    sized = [gate for gate in gates if abs(gate["length"] - length) < 0.001]
    diodes = [gate for gate in sized if list(gate["diffusion"]).count(gate["gate"]) == 1]
    others = [gate for gate in sized if gate["gate"] not in gate["diffusion"]]

    # Dummies with their gate on a diffusion net look like diodes, but no
    # other gate of that length shares their gate net.
    nets = {gate["gate"] for gate in diodes} & {gate["gate"] for gate in others}
    if len(nets) != 1:
        fail(f"{cell_name} {name}: {len(nets)} mirrors of length {length} um, not one")
    half_a = [gate for gate in diodes if gate["gate"] in nets]
    half_b = [gate for gate in others if gate["gate"] in nets]
    labels = ("diode", "mirror")
for label, half in zip(labels, (half_a, half_b)):
    if not half:
        fail(f"{cell_name} {name}: no gate of half {label}")

# measure each half's gates and their MIM cover
mim = flat(MIM)
areas = []
for half in (half_a, half_b):
    region = db.Region([gate["polygon"] for gate in half]).merged()
    areas.append((len(half), region.area() * dbu * dbu, (region & mim).area() * dbu * dbu))
difference = abs(areas[0][2] - areas[1][2])
limit = LIMIT * min(areas[0][1], areas[1][1])
verdict = "PASS" if difference <= limit else "FAIL"
for label, (count, gate_area, cover) in zip(labels, areas):
    print(f"mim_cover: {cell_name} {name} {label}: gates {count}, area {gate_area:.2f} um2, under MIM {cover:.2f} um2")
print(f"mim_cover: {verdict} {cell_name} {name}: difference {difference:.2f} um2, limit {limit:.2f} um2")
sys.exit(0 if verdict == "PASS" else 1)
