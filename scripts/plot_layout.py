# Layout picture of a drawn cell

# KLayout runs no Tcl, so this script is Python, run with $PYTHON_EXE:
#   $PYTHON_EXE scripts/plot_layout.py GDS CELL PNG [LONGER_SIDE_PIXELS]

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

# KLayout's font size 2 draws letters about 11 pixels wide and 16 high
FONT_SIZE = 2
CHARACTER_PIXELS = 12
TEXT_PIXELS = 22
LEADER_PIXELS = 28
GAP_PIXELS = 10
HIDDEN = {(189, 4), (14, 0), (44, 0), (28, 0), (52, 0), (111, 0)}


def fail(message):
    sys.exit(f"plot_layout: error: {message}")


def label_pixels(text):
    return CHARACTER_PIXELS * len(text) + 4


# Spread positions along a line so that neighbours keep their gaps, keeping
# their order and their mean, inside low and high.
def spread(wanted, gaps, low, high):
    placed = []
    for k, value in enumerate(wanted):
        placed.append(value if k == 0 else max(value, placed[-1] + gaps[k - 1]))
    shift = (sum(wanted) - sum(placed)) / len(wanted)
    placed = [value + shift for value in placed]
    for k in range(1, len(placed)):
        placed[k] = max(placed[k], placed[k - 1] + gaps[k - 1])
    if placed[0] < low:
        placed = [value + low - placed[0] for value in placed]
    if placed[-1] > high:
        placed = [value - (placed[-1] - high) for value in placed]
    if placed[0] < low - 1e-9:
        fail("the labels of one edge do not fit beside the cell")
    return placed


# the pin shapes under each label of the top cell, and the edge that each leaves by
def read_pins(layout, cell, outline):
    pins = []
    tolerance = 0.01
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            box = db.DBox(point, point)
            for purpose in (2, 0):
                drawn = layout.find_layer(info.layer, purpose)
                if drawn is None:
                    continue
                for body in cell.begin_shapes_rec_touching(drawn, db.DBox(point, point)).each():
                    found = body.shape().dbbox().transformed(body.dtrans())
                    if found.contains(point):
                        box = box + found
                if box.width() > 0 or box.height() > 0:
                    break
            if abs(box.left - outline.left) < tolerance:
                edge, anchor = "left", db.DPoint(outline.left, point.y)
            elif abs(box.right - outline.right) < tolerance:
                edge, anchor = "right", db.DPoint(outline.right, point.y)
            else:
                distances = {
                    "left": point.x - outline.left,
                    "right": outline.right - point.x,
                    "bottom": point.y - outline.bottom,
                    "top": outline.top - point.y,
                }
                edge = min(distances, key=distances.get)
                anchor = point
            pins.append({"name": shape.text_string, "edge": edge, "anchor": anchor})
    if not pins:
        fail(f"{cell.name} has no pin labels")
    return pins


# scale bar of 1, 2 or 5 times a power of ten, about a fifth of the width
def scale_length(width):
    power = 10 ** math.floor(math.log10(width / 5))
    return max(factor * power for factor in (1, 2, 5) if factor * power <= width / 4)


# Report a label's text box in pixels from the top left corner of the picture.
def report(frame, pitch, name, point, edge):
    width = label_pixels(name)
    x = (point.x - frame.left) * pitch
    y = (frame.top - point.y) * pitch
    left = {"left": x - width, "right": x}.get(edge, x - width / 2)
    top = {"bottom": y, "top": y - TEXT_PIXELS}.get(edge, y - TEXT_PIXELS / 2)
    print(f"plot_layout: label {name} {edge} {left:.0f} {top:.0f} {left + width:.0f} {top + TEXT_PIXELS:.0f}")


def annotate(view, p1, p2, text, style, xalign, yalign):
    note = lay.Annotation()
    note.p1 = p1
    note.p2 = p2
    note.style = style
    note.outline = lay.Annotation.OutlineDiag
    note.fmt = text
    note.main_position = lay.Annotation.PositionP2
    note.main_xalign = xalign
    note.main_yalign = yalign
    view.insert_annotation(note)


def main(arguments):
    if len(arguments) not in (3, 4):
        fail("usage: plot_layout.py GDS CELL PNG [LONGER_SIDE_PIXELS]")
    gds, cell_name, png = arguments[:3]
    longer = int(arguments[3]) if len(arguments) == 4 else 640
    if not os.path.isfile(gds):
        fail(f"no layout {gds}")

    # read the cell and its outline
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", str(FONT_SIZE))
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"{gds} holds no cell {cell_name}")
    outline = cell.dbbox()
    pitch = longer / max(outline.width(), outline.height())

    # kit layer colours, with the boundary, fill and implant helpers hidden
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(kit, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        fail(f"no layer properties {properties}: set PDK_ROOT")
    view.load_layer_props(properties)
    layer = view.begin_layers()
    while not layer.at_end():
        current = layer.current()
        current.visible = (current.source_layer, current.source_datatype) not in HIDDEN
        view.set_layer_properties(layer, current)
        layer.next()
    view.select_cell_path([cell.cell_index()], 0)
    view.max_hier()

    # margins that hold the labels of each edge
    pins = read_pins(layout, cell, outline)
    text_height = TEXT_PIXELS
    widest = {edge: max([label_pixels(pin["name"]) for pin in pins if pin["edge"] == edge], default=0)
              for edge in ("left", "right")}
    rows = {edge: 1 + (sum(1 for pin in pins if pin["edge"] == edge) > 0) for edge in ("bottom", "top")}
    margin = {
        "left": (widest["left"] + LEADER_PIXELS + GAP_PIXELS) / pitch,
        "right": (widest["right"] + LEADER_PIXELS + GAP_PIXELS) / pitch,
        "bottom": (LEADER_PIXELS + rows["bottom"] * text_height) / pitch,
        "top": (LEADER_PIXELS + rows["top"] * text_height + 2 * text_height) / pitch,
    }
    frame = db.DBox(outline.left - margin["left"], outline.bottom - margin["bottom"],
                    outline.right + margin["right"], outline.top + margin["top"])

    # the cell outline
    box = lay.Annotation()
    box.p1 = outline.p1
    box.p2 = outline.p2
    box.style = lay.Annotation.StyleLine
    box.outline = lay.Annotation.OutlineBox
    box.fmt = ""
    box.fmt_x = ""
    box.fmt_y = ""
    view.insert_annotation(box)

    # labels of the left and right edges, spread in y
    leader = LEADER_PIXELS / pitch
    step = text_height / pitch
    for edge, side, align in (("left", -1, lay.Annotation.AlignRight), ("right", 1, lay.Annotation.AlignLeft)):
        group = sorted((pin for pin in pins if pin["edge"] == edge), key=lambda pin: pin["anchor"].y)
        if not group:
            continue
        heights = spread([pin["anchor"].y for pin in group], [step] * len(group),
                         frame.bottom + step, frame.top - 3 * step)
        x = (outline.left if edge == "left" else outline.right) + side * leader
        for pin, y in zip(group, heights):
            report(frame, pitch, pin["name"], db.DPoint(x, y), edge)
            annotate(view, pin["anchor"], db.DPoint(x, y), pin["name"], lay.Annotation.StyleLine,
                     align, lay.Annotation.AlignCenter)

    # labels of the bottom and top edges, spread in x
    for edge, side, align in (("bottom", -1, lay.Annotation.AlignTop), ("top", 1, lay.Annotation.AlignBottom)):
        group = sorted((pin for pin in pins if pin["edge"] == edge), key=lambda pin: pin["anchor"].x)
        if not group:
            continue
        gaps = [(label_pixels(a["name"]) + label_pixels(b["name"])) / 2 / pitch + GAP_PIXELS / pitch
                for a, b in zip(group, group[1:])]
        half = (label_pixels(group[0]["name"]) / 2 + GAP_PIXELS) / pitch
        last = (label_pixels(group[-1]["name"]) / 2 + GAP_PIXELS) / pitch
        places = spread([pin["anchor"].x for pin in group], gaps, frame.left + half, frame.right - last)
        y = (outline.bottom if edge == "bottom" else outline.top) + side * leader
        for pin, x in zip(group, places):
            report(frame, pitch, pin["name"], db.DPoint(x, y), edge)
            annotate(view, pin["anchor"], db.DPoint(x, y), pin["name"], lay.Annotation.StyleLine,
                     lay.Annotation.AlignCenter, align)

    # scale bar above the cell, at its left edge
    length = scale_length(outline.width())
    y = frame.top - 1.5 * step
    bar = lay.Annotation()
    bar.p1 = db.DPoint(outline.left, y)
    bar.p2 = db.DPoint(outline.left + length, y)
    bar.style = lay.Annotation.StyleRuler
    bar.outline = lay.Annotation.OutlineDiag
    bar.fmt = f"{length:g} um"
    bar.main_position = lay.Annotation.PositionCenter
    view.insert_annotation(bar)

    # draw at the chosen pitch
    width = round(frame.width() * pitch)
    height = round(frame.height() * pitch)
    corners = [(outline.left - frame.left) * pitch, (frame.top - outline.top) * pitch,
               (outline.right - frame.left) * pitch, (frame.top - outline.bottom) * pitch]
    print("plot_layout: outline " + " ".join(f"{value:.0f}" for value in corners))
    view.zoom_box(frame)
    view.save_image_with_options(png, width, height, 1, 1, 0, frame, False)
    print(f"plot_layout: wrote {png} ({width} x {height} pixels, {os.path.getsize(png)} bytes)")


main(sys.argv[1:])
