import argparse
import sys

import klayout.db as db

from layers import ACTIV, CONT, LABEL2, METAL1, METAL2, PSD, TRANS, VIA1

EMWIND = (33, 0)


def derive(source, target, *operations):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    for operation in operations:
        operation(layout, top)
    layout.write(str(target))
    return target


def devices(top):
    return sorted(top.each_inst(), key=lambda inst: (inst.trans.disp.y, inst.trans.disp.x))


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def replace(layout, cell, layer, shapes):
    index = layout.layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def ring_polygon(layout, top):
    for polygon in region(layout, top, METAL1).merged().each():
        if polygon.holes():
            return polygon
    raise ValueError("the layout has no closed Metal1 ring")


def ring_gap(width, layer=METAL1):
    def operation(layout, top):
        ring = ring_polygon(layout, top)
        outer = ring.bbox()
        inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
        y = (inner.bottom + inner.top) // 2 + inner.height() // 4
        slot = db.Box(inner.right - 10, y, outer.right + 10, y + width)
        replace(layout, top, layer, region(layout, top, layer) - db.Region(slot))
    return operation


# The outline of the ring and the box of its holes. A side of the ring is
# the band between the two, taken along the whole outline so that it holds
# both corners.
def ring_boxes(layout, top):
    ring = ring_polygon(layout, top)
    holes = [db.Polygon(list(ring.each_point_hole(n))) for n in range(ring.holes())]
    return ring.bbox(), db.Region(holes).bbox()


def side_band(layout, top, side):
    outer, inner = ring_boxes(layout, top)
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }[side]


def cut_layers(layout, top, layers, box):
    for layer in layers:
        replace(layout, top, layer, region(layout, top, layer) - db.Region(box))


def remove_side(side):
    def operation(layout, top):
        band = side_band(layout, top, side)
        cut_layers(layout, top, (METAL1, CONT, ACTIV, PSD), band.enlarged(10, 10))
    return operation


# The slot crosses the band at its middle and reaches 10 nm past both edges.
def side_gap(side, width, layer=METAL1):
    def operation(layout, top):
        band = side_band(layout, top, side)
        middle = band.center()
        if side in ("bottom", "top"):
            slot = db.Box(middle.x, band.bottom - 10, middle.x + width, band.top + 10)
        else:
            slot = db.Box(band.left - 10, middle.y, band.right + 10, middle.y + width)
        cut_layers(layout, top, (layer,), slot)
    return operation


# From outside, the outer strip goes along the whole outline, corners
# included, so the outline stays a rectangle. From inside, the strip goes
# between the two sides that meet this one, which widens the holes.
def narrow_side(side, by, inside=False):
    def operation(layout, top):
        outer, inner = ring_boxes(layout, top)
        if inside:
            strip = {
                "bottom": db.Box(inner.left, inner.bottom - by, inner.right, inner.bottom),
                "top": db.Box(inner.left, inner.top, inner.right, inner.top + by),
                "left": db.Box(inner.left - by, inner.bottom, inner.left, inner.top),
                "right": db.Box(inner.right, inner.bottom, inner.right + by, inner.top),
            }[side]
        else:
            wide = outer.enlarged(10, 10)
            strip = {
                "bottom": db.Box(wide.left, wide.bottom, wide.right, outer.bottom + by),
                "top": db.Box(wide.left, outer.top - by, wide.right, wide.top),
                "left": db.Box(wide.left, wide.bottom, outer.left + by, wide.top),
                "right": db.Box(outer.right - by, wide.bottom, wide.right, wide.top),
            }[side]
        cut_layers(layout, top, (METAL1, ACTIV, PSD), strip)
    return operation


def remove_ring():
    def operation(layout, top):
        ring = db.Region(ring_polygon(layout, top))
        contacts = region(layout, top, CONT)
        replace(layout, top, METAL1, region(layout, top, METAL1).not_interacting(contacts))
        for layer in (ACTIV, PSD, CONT):
            top.shapes(layout.layer(*layer)).clear()
        replace(layout, top, VIA1, region(layout, top, VIA1).not_interacting(ring))
    return operation


def remove_ring_contacts():
    def operation(layout, top):
        top.shapes(layout.layer(*CONT)).clear()
    return operation


def remove_device(index):
    def operation(layout, top):
        devices(top)[index].delete()
    return operation


def move_device(index, dx, dy):
    def operation(layout, top):
        instance = devices(top)[index]
        instance.transform(db.Trans(dx, dy))
    return operation


# The device gets a copy of its cell with the emitter window redrawn about
# the same centre, so that it keeps its place and only the window changes.
def resize_emitter(index, width, length):
    def operation(layout, top):
        instance = devices(top)[index]
        cell = layout.create_cell(f"{instance.cell.name}_{width}x{length}")
        cell.copy_tree(instance.cell)
        windows = cell.shapes(layout.layer(*EMWIND))
        center = db.Region(windows).bbox().center()
        windows.clear()
        windows.insert(db.Box(center.x - width // 2, center.y - length // 2,
                              center.x + width // 2, center.y + length // 2))
        instance.cell_index = cell.cell_index()
    return operation


def grow_outline(index, grow):
    def operation(layout, top):
        instance = devices(top)[index]
        cell = layout.create_cell(f"{instance.cell.name}_grown")
        cell.copy_tree(instance.cell)
        outline = cell.shapes(layout.layer(*TRANS))
        boxes = [shape.bbox().enlarged(grow, grow) for shape in outline.each()]
        outline.clear()
        for box in boxes:
            outline.insert(box)
        instance.cell_index = cell.cell_index()
    return operation


def swap_names(pairs=(("CA", "CB"), ("BA", "BB"))):
    swap = {}
    for a, b in pairs:
        swap[a], swap[b] = b, a

    def operation(layout, top):
        for layer_index in layout.layer_indexes():
            for shape in top.shapes(layer_index).each():
                if shape.is_text() and shape.text_string in swap:
                    shape.text_string = swap[shape.text_string]
    return operation


def label_point(layout, top, name):
    for shape in top.shapes(layout.layer(*LABEL2)).each():
        if shape.is_text() and shape.text_string == name:
            return shape.text_pos
    raise ValueError(f"no label {name}")


def short_nets(first, second):
    def operation(layout, top):
        a = label_point(layout, top, first)
        b = label_point(layout, top, second)
        strap = db.Box(min(a.x, b.x) - 100, min(a.y, b.y), max(a.x, b.x) + 100, max(a.y, b.y))
        top.shapes(layout.layer(*METAL2)).insert(strap)
    return operation


def untie_dummy_emitter(side):
    def operation(layout, top):
        ring = db.Region(ring_polygon(layout, top))
        vias = sorted(region(layout, top, VIA1).interacting(ring).each(), key=lambda p: p.bbox().left)
        keep = vias[1:] if side == "left" else vias[:-1]
        replace(layout, top, VIA1, region(layout, top, VIA1).not_interacting(ring) + db.Region(keep))
    return operation


def outline_of(layout, instance):
    return db.Region(instance.cell.bbox_per_layer(layout.layer(*TRANS))).transformed(instance.trans)


# The collector contacts sit inside the shared device cell, so the cell is
# flattened first and only the contacts of the one device are removed.
def unwire_collector(index):
    def operation(layout, top):
        outline = outline_of(layout, devices(top)[index])
        top.flatten(True)
        collector = region(layout, top, ACTIV) & outline
        replace(layout, top, CONT, region(layout, top, CONT).not_interacting(collector))
    return operation


def remove_outline(index):
    def operation(layout, top):
        outline = outline_of(layout, devices(top)[index])
        top.flatten(True)
        replace(layout, top, TRANS, region(layout, top, TRANS).not_interacting(outline))
    return operation


OPERATIONS = {
    "ring_gap": lambda: ring_gap(5),
    "remove_ring": lambda: remove_ring(),
    "remove_ring_contacts": lambda: remove_ring_contacts(),
    "remove_left_dummy": lambda: remove_device(0),
    "remove_right_dummy": lambda: remove_device(-1),
    "swap_names": lambda: swap_names(),
    "short_collectors": lambda: short_nets("CA", "CB"),
    "untie_left_emitter": lambda: untie_dummy_emitter("left"),
    "unwire_first_collector": lambda: unwire_collector(1),
    "wide_first_emitter": lambda: resize_emitter(1, 90, 900),
    "short_first_emitter": lambda: resize_emitter(1, 70, 450),
    "move_left_dummy": lambda: move_device(0, 20, 0),
}


def main():
    parser = argparse.ArgumentParser(description="Derive a test layout from a generated pair GDS.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("operation", nargs="+", choices=sorted(OPERATIONS))
    args = parser.parse_args()
    derive(args.source, args.target, *(OPERATIONS[name]() for name in args.operation))


if __name__ == "__main__":
    sys.exit(main())
