import argparse
import json
import sys

import klayout.db as db

from layers import ACTIV, CONT, LABEL1, LABEL2, METAL1, METAL2, METAL3, PSD, VIA1, VIA2

DEVICE = "rdp_npn13g2"

# bus heights from the row's emitter line, in nm
COLLECTOR_BUS = {"A": 4600, "B": 5600}
BASE_BUS = {"A": -4600, "B": -5600}
BUS = 500
RING = 600
GAP = 400


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layout, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


def via(cell, layout, layer, x, y):
    box(cell, layout, layer, x - 95, y - 95, x + 95, y + 95)


def unpack(entry):
    x, group, *lift = entry
    return x, group, lift[0] if lift else 0


def draw(device_gds, target, rows, name="rdp_npn_grid"):
    """Draw rows of npn13G2 devices inside a guard ring.

    rows is a list of (y, [(x, group), ...]) in nm, with group A, B or D
    (a dummy). An entry (x, group, dy) lifts that device dy nm off its row.
    Dummies sit at the row ends and are tied to the ring there.
    """
    source = db.Layout()
    source.read(str(device_gds))
    layout = db.Layout()
    layout.dbu = source.dbu
    device = layout.create_cell(DEVICE)
    device.copy_tree(source.cell(DEVICE))
    top = layout.create_cell(name)

    outline = device.bbox()
    places = []
    for y, row in rows:
        for x, group, lift in map(unpack, row):
            places.append((x, y + lift, group))
    for x, y, _ in places:
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))

    left = min(x for x, _, _ in places) + outline.left - GAP
    right = max(x for x, _, _ in places) + outline.right + GAP
    bottom = min(y for _, y, _ in places) + min(outline.bottom, BASE_BUS["B"] - BUS) - GAP
    top_edge = max(y for _, y, _ in places) + max(outline.top, COLLECTOR_BUS["B"] + BUS) + GAP

    # risers and row buses
    spans = []
    for y, row in rows:
        active = [x for x, group, _ in map(unpack, row) if group != "D"]
        first, last = min(active), max(active)
        spans.append((first, last))
        for x, group, lift in map(unpack, row):
            if group == "D":
                continue
            high = y + COLLECTOR_BUS[group]
            low = y + BASE_BUS[group]
            box(top, layout, METAL1, x - 250, y + lift + 1010, x + 250, high + BUS // 2)
            via(top, layout, VIA1, x, high)
            box(top, layout, METAL1, x - 250, low - BUS // 2, x + 250, y + lift - 1010)
            via(top, layout, VIA1, x, low)
        for height in list(COLLECTOR_BUS.values()) + list(BASE_BUS.values()):
            box(top, layout, METAL2, first - 250, y + height - BUS // 2, last + 250, y + height + BUS // 2)
        box(top, layout, METAL2, first - 500, y - 300, last + 500, y + 300)

    # metal3 joins the rows
    nets = [("CA", COLLECTOR_BUS["A"]), ("CB", COLLECTOR_BUS["B"]),
            ("BA", BASE_BUS["A"]), ("BB", BASE_BUS["B"]), ("E", 0)]
    start = max(first for first, _ in spans)
    for k, (net, height) in enumerate(nets):
        x = start + 200 + 700 * k
        heights = [y + height for y, _ in rows]
        if len(rows) > 1:
            box(top, layout, METAL3, x - 150, min(heights) - 150, x + 150, max(heights) + 150)
            for h in heights:
                via(top, layout, VIA2, x, h)
        label(top, layout, LABEL2, net, start, heights[0])

    # dummies tied to the ring sideways
    middle = (left + right) // 2
    for x, y, group in places:
        if group != "D":
            continue
        edge = left if x < middle else right
        box(top, layout, METAL1, edge, y + 1010, x, y + 1250)
        box(top, layout, METAL1, edge, y - 1260, x, y - 1020)
        box(top, layout, METAL1, edge, y - 100, x, y + 100)

    # guard ring
    for layer in (ACTIV, PSD, METAL1):
        box(top, layout, layer, left - RING, bottom - RING, right + RING, bottom)
        box(top, layout, layer, left - RING, top_edge, right + RING, top_edge + RING)
        box(top, layout, layer, left - RING, bottom, left, top_edge)
        box(top, layout, layer, right, bottom, right + RING, top_edge)
    for y in range(bottom, top_edge, 1000):
        box(top, layout, CONT, left - RING // 2 - 80, y, left - RING // 2 + 80, y + 160)
        box(top, layout, CONT, right + RING // 2 - 80, y, right + RING // 2 + 80, y + 160)
    label(top, layout, LABEL1, "VSS", left - RING // 2, bottom - RING // 2)

    layout.write(str(target))
    return target


def main():
    parser = argparse.ArgumentParser(description="Draw rows of npn13G2 devices in a guard ring.")
    parser.add_argument("device_gds", help="a generated pair GDS that holds rdp_npn13g2")
    parser.add_argument("target")
    parser.add_argument("rows", help='rows as JSON, e.g. [[0, [[0, "D"], [5800, "A"]]]]')
    args = parser.parse_args()
    draw(args.device_gds, args.target, json.loads(args.rows))


if __name__ == "__main__":
    sys.exit(main())
