import argparse
import sys

import klayout.db as db

from layers import ACTIV, CONT, LABEL2, METAL1, METAL2, PSD, TRANS, VIA1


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
