# Small layouts for the MIM cover tests

# KLayout runs no Tcl, so the cases are drawn by this Python script at run
# time, into the folder given as the first argument.
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
MIM = (36, 0)

folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)


def box(cell, layout, key, x1, y1, x2, y2):
    cell.shapes(layout.layer(*key)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def contact(cell, layout, x, y):
    box(cell, layout, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, layout, METAL1, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# draw ABBA fingers of 1 um by 10 um, A (INP) at x 1 and 7, B (INN) at x 3 and 5
def pair(layout, cell):
    box(cell, layout, ACTIV, 0, 0, 9, 10)
    for x in (1, 7):
        box(cell, layout, GATPOLY, x, -0.5, x + 1, 12)
    box(cell, layout, GATPOLY, 1, 11, 8, 12)
    for x in (3, 5):
        box(cell, layout, GATPOLY, x, -2, x + 1, 10.5)
    box(cell, layout, GATPOLY, 3, -2, 6, -1)
    contact(cell, layout, 4.5, 11.5)
    contact(cell, layout, 4.5, -1.5)
    label(cell, layout, "INP", 4.5, 11.5)
    label(cell, layout, "INN", 4.5, -1.5)


# draw a diode A at x 1 with its drain on the left, and its mirror B at x 4
def mirror(layout, cell):
    box(cell, layout, ACTIV, 0, 0, 9, 10)
    box(cell, layout, GATPOLY, 1, -0.5, 2, 12)
    box(cell, layout, GATPOLY, 4, -0.5, 5, 12)
    box(cell, layout, GATPOLY, 1, 11, 5, 12)
    contact(cell, layout, 0.5, 5)
    contact(cell, layout, 3, 11.5)
    box(cell, layout, METAL1, 0.2, 4.7, 0.8, 11.8)
    box(cell, layout, METAL1, 0.2, 11.2, 3.3, 11.8)


# each case: the drawing, then the MIM boxes over it
cases = {
    "pair_equal": (pair, [(-1, -3, 10, 13)]),
    "pair_a_more": (pair, [(0, -3, 2.5, 13)]),
    "pair_b_more": (pair, [(2.5, -3, 4.5, 13)]),
    "pair_a_near": (pair, [(-1, 0.1, 10, 13), (2.5, -3, 10, 0.1)]),
    "pair_a_over": (pair, [(-1, 0.3, 10, 13), (2.5, -3, 10, 0.3)]),
    "pair_b_over": (pair, [(-1, 0.3, 10, 13), (-1, -3, 2.5, 0.3), (4.5, -3, 10, 0.3)]),
    "pair_no_mim": (pair, []),
    "mirror_equal": (mirror, [(-1, -3, 10, 13)]),
    "mirror_diode_more": (mirror, [(-1, -3, 3, 13)]),
    "mirror_mirror_more": (mirror, [(3, -3, 10, 13)]),
}
for name, (draw, mims) in cases.items():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    draw(layout, cell)
    for mim in mims:
        box(cell, layout, MIM, *mim)
    layout.write(os.path.join(folder, f"{name}.gds"))
    print(f"draw_cases: wrote {name}.gds")
