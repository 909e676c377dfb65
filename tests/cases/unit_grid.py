import argparse
import json
import math
import sys

import klayout.db as db

from layers import (ACTIV, CONT, GATPOLY, LABEL1, LABEL2, METAL1, METAL2, METAL3, METAL4, METAL5,
                    PSD, VIA1, VIA2, VIA3, VIA4)

UNIT = "sg13_lv_nmos"
TRACK = 550
TRUNK = 700
RING = 600
FRAME = 4000
SIDES = ("bottom", "top", "left", "right")


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(cell, layout, layer, x, y):
    box(cell, layout, layer, x - 95, y - 95, x + 95, y + 95)


def label(cell, layout, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


# The generator draws active units with their gate contacts on top and
# dummies with them below. Both cells are taken from a generated array.
def unit_cells(source, layout):
    generated = db.Layout()
    generated.read(str(source))
    cells = {}
    for cell in generated.each_cell():
        if not cell.name.startswith(UNIT):
            continue
        gate = max((shape.bbox() for shape in cell.shapes(generated.layer(*METAL1)).each()),
                   key=lambda b: b.width())
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        cells["active" if gate.center().y > 0 else "dummy"] = copy
    return cells["active"], cells["dummy"]


def tap(cell, layout, x1, y1, x2, y2):
    for layer in (ACTIV, PSD, METAL1):
        box(cell, layout, layer, x1, y1, x2, y2)
    middle = (y1 + y2) // 2
    for x in range(x1 + 200, x2 - 200, 500):
        box(cell, layout, CONT, x, middle - 80, x + 160, middle + 80)


# The frame lies over the ring, Metal4 and Metal5 joined by via4 along its
# length. Each tie is a via stack from the ring's Metal1 to the frame.
def frame(cell, layout, outer, ties):
    edges = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + FRAME),
        "top": db.Box(outer.left, outer.top - FRAME, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, outer.left + FRAME, outer.top),
        "right": db.Box(outer.right - FRAME, outer.bottom, outer.right, outer.top),
    }
    for edge in edges.values():
        for layer in (METAL4, METAL5):
            cell.shapes(layout.layer(*layer)).insert(edge)
        cell.shapes(layout.layer(*VIA4)).insert(edge.enlarged(-100, -100))
    middle = outer.center()
    stacks = {
        "bottom": db.Box(middle.x - 1000, outer.bottom, middle.x + 1000, outer.bottom + RING),
        "top": db.Box(middle.x - 1000, outer.top - RING, middle.x + 1000, outer.top),
        "left": db.Box(outer.left, middle.y - 1000, outer.left + RING, middle.y + 1000),
        "right": db.Box(outer.right - RING, middle.y - 1000, outer.right, middle.y + 1000),
    }
    for side in ties:
        stack = stacks[side].enlarged(-50, -50)
        for layer in (VIA1, METAL2, VIA2, METAL3, VIA3):
            cell.shapes(layout.layer(*layer)).insert(stack)


def draw(device_gds, target, plan, moves=None, name="rdp_unit_grid", sources="rail", ties=SIDES,
         vss_label=LABEL1):
    """Draw a unit array in the manner of rdp::unit_array.

    plan lists the rows from the top as drawn, one character a place: a
    group name, D for a dummy or . for an empty place. moves maps a place
    (row, column), counted from the lower left, to the (dx, dy) in nm by
    which that unit is drawn off its place, with its wiring left where it is.
    sources is "rail" for sources tied to the tap rail below on Metal1, or
    "metal4" for sources on a Metal4 strap over each row that ends on a
    Metal4 and Metal5 frame, tied to the ring by a via stack at the middle of
    each side named in ties. vss_label is the label layer of the ring's VSS.
    """
    moves = moves or {}
    layout = db.Layout()
    layout.dbu = 0.001
    active, dummy = unit_cells(device_gds, layout)
    top = layout.create_cell(name)

    activ = active.bbox_per_layer(layout.layer(*ACTIV))
    poly = active.bbox_per_layer(layout.layer(*GATPOLY))
    a = activ.height() // 2
    half = poly.width() // 2

    rows = list(reversed(plan))
    tracks = [[kind for kind in dict.fromkeys(row) if kind not in "D."] for row in rows]
    groups = list(dict.fromkeys(kind for present in tracks for kind in present))
    most = max(len(present) for present in tracks)

    column_pitch = 2 * half + 1100
    row_pitch = max(a + 935 + most * TRACK, 2 * a + 1800) + 100
    row_pitch = math.ceil(row_pitch / 50) * 50
    left = -half - 340
    right = (len(rows[0]) - 1) * column_pitch + half + 340
    x1 = left - 800 - len(groups) * TRUNK
    vb_x = right + 800
    x2 = vb_x + 800
    y1 = -a - 1300
    y2 = (len(rows) - 1) * row_pitch + a + 675

    # units, ties and risers
    extent = {}
    vb_span = []
    for i, row in enumerate(rows):
        y = i * row_pitch
        tap(top, layout, x1, y - a - 900, x2, y - a - 600)
        for j, kind in enumerate(row):
            if kind == ".":
                continue
            x = j * column_pitch
            dx, dy = moves.get((i, j), (0, 0))
            cell = dummy if kind == "D" else active
            lower = 190 if kind == "D" else 0
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x + dx, y + dy - lower)))
            if kind == "D":
                box(top, layout, METAL1, x - half - 320, y - a - 900, x + half + 320, y - a + 300)
                continue
            if sources == "rail":
                box(top, layout, METAL1, x + half + 60, y - a - 900, x + half + 320, y - a)
            else:
                source_x = x + half + 190
                for layer in (VIA1, VIA2, VIA3):
                    box(top, layout, layer, source_x - 130, y - 130, source_x + 130, y + 130)
                for layer in (METAL2, METAL3):
                    box(top, layout, layer, source_x - 130, y - 300, source_x + 130, y + 300)
            track_y = y + a + 900 + tracks[i].index(kind) * TRACK
            riser = x - half - 190
            cut(top, layout, VIA1, riser, y - 95)
            box(top, layout, METAL2, riser - 130, y - 275, riser + 130, track_y + 150)
            cut(top, layout, VIA2, riser, track_y)
            extent[(i, kind)] = max(extent.get((i, kind), riser), riser)

        # gate rail and its jumper to VB
        columns = [j for j, kind in enumerate(row) if kind not in "D."]
        if not columns:
            continue
        if sources == "metal4":
            strap = (row_pitch - 1000) // 2
            box(top, layout, METAL4, x1 - RING, y - strap, x2 + RING, y + strap)
        first, last = columns[0] * column_pitch, columns[-1] * column_pitch
        low = y + a + 45
        box(top, layout, METAL1, first - half + 20, low, last + half - 20, low + 160)
        for x in (last, vb_x):
            box(top, layout, METAL1, x - 200, low, x + 200, low + 400)
            cut(top, layout, VIA1, x, low + 200)
        box(top, layout, METAL2, last - 200, low, vb_x + 200, low + 400)
        vb_span += [low, low + 400]

    # tracks and trunks
    for index, group in enumerate(groups):
        trunk_x = left - 800 - index * TRUNK
        heights = []
        for i, present in enumerate(tracks):
            if group not in present:
                continue
            track_y = i * row_pitch + a + 900 + present.index(group) * TRACK
            box(top, layout, METAL3, trunk_x - 200, track_y - 150, extent[(i, group)] + 230, track_y + 150)
            cut(top, layout, VIA2, trunk_x, track_y)
            heights.append(track_y)
        box(top, layout, METAL2, trunk_x - 150, min(heights) - 250, trunk_x + 150, max(heights) + 250)
        label(top, layout, LABEL2, group, trunk_x, max(heights))
    box(top, layout, METAL2, vb_x - 200, min(vb_span), vb_x + 200, max(vb_span))
    label(top, layout, LABEL2, "VB", vb_x, max(vb_span) - 200)

    # guard ring
    tap(top, layout, x1 - RING, y1 - RING, x2 + RING, y1)
    tap(top, layout, x1 - RING, y2, x2 + RING, y2 + RING)
    for x in (x1 - RING, x2):
        for layer in (ACTIV, PSD, METAL1):
            box(top, layout, layer, x, y1, x + RING, y2)
        for y in range(y1 + 200, y2 - 200, 1000):
            box(top, layout, CONT, x + RING // 2 - 80, y, x + RING // 2 + 80, y + 160)
    if sources == "metal4":
        frame(top, layout, db.Box(x1 - RING, y1 - RING, x2 + RING, y2 + RING), ties)
    label(top, layout, vss_label, "VSS", x1 - RING // 2, y1 - RING // 2)

    layout.write(str(target))
    return target


def main():
    parser = argparse.ArgumentParser(description="Draw a unit array of sg13_lv_nmos in a guard ring.")
    parser.add_argument("device_gds", help="a generated unit array GDS that holds both unit cells")
    parser.add_argument("target")
    parser.add_argument("plan", help='rows from the top as JSON, e.g. ["DDDD", "DBAD", "DABD", "DDDD"]')
    args = parser.parse_args()
    draw(args.device_gds, args.target, json.loads(args.plan))


if __name__ == "__main__":
    sys.exit(main())
