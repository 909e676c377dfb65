import argparse
import sys

import klayout.db as db

from layers import EXTBLOCK, GATPOLY, METAL1, POLYRES, SALBLOCK, VIA1
import pair_variants
from pair_variants import derive, devices, move_device, region, remove_device, replace, ring_boxes

segments = devices


def band(layout, top, index):
    _, inner = ring_boxes(layout, top)
    box = segments(top)[index].bbox()
    return db.Box(box.left, inner.bottom, box.right, inner.top)


# The wiring of a segment is the Metal1 and Via1 of the top cell that lies
# within the segment's width and inside the ring. Shapes are taken as drawn,
# since a dummy's risers merge with the ring.
def wiring(layout, top, index, layer):
    shapes = region(layout, top, layer)
    shapes.merged_semantics = False
    return shapes.inside(db.Region(band(layout, top, index)))


def copy_cell(layout, instance, suffix):
    cell = layout.create_cell(f"{instance.cell.name}_{suffix}")
    cell.copy_tree(instance.cell)
    instance.cell_index = cell.cell_index()
    return cell


# The segment gets a copy of its cell with body and heads grown in x about
# the same centre, so that only the width changes. A negative grow narrows it.
def widen(index, grow):
    def operation(layout, top):
        cell = copy_cell(layout, segments(top)[index], f"w{grow}")
        for layer in (POLYRES, GATPOLY):
            shapes = cell.shapes(layout.layer(*layer))
            boxes = [shape.bbox().enlarged(grow // 2, 0) for shape in shapes.each()]
            shapes.clear()
            for box in boxes:
                shapes.insert(box)
    return operation


def remove_salblock(index):
    def operation(layout, top):
        cell = copy_cell(layout, segments(top)[index], "open")
        cell.shapes(layout.layer(*SALBLOCK)).clear()
    return operation


# The riser of one head is taken away, which leaves that head on the Metal1
# inside the segment's cell and on no other net.
def untie(index, head):
    def operation(layout, top):
        middle = segments(top)[index].bbox().center().y
        risers = [polygon for polygon in wiring(layout, top, index, METAL1).each()
                  if (polygon.bbox().center().y > middle) == (head == "upper")]
        replace(layout, top, METAL1, region(layout, top, METAL1) - db.Region(risers))
    return operation


# The segment takes the risers and vias of a donor of the other group on the
# same half of the row, moved across to it, so that both its heads join the
# donor's buses.
def regroup(index, donor):
    def operation(layout, top):
        shift = db.Trans(segments(top)[index].trans.disp.x - segments(top)[donor].trans.disp.x, 0)
        for layer in (METAL1, VIA1):
            own = wiring(layout, top, index, layer)
            moved = wiring(layout, top, donor, layer).transformed(shift)
            replace(layout, top, layer, region(layout, top, layer) - own + moved)
    return operation


def swap_names(pairs=(("A1", "B1"), ("A2", "B2"))):
    return pair_variants.swap_names(pairs)


def strip_extblock():
    def operation(layout, top):
        index = layout.find_layer(*EXTBLOCK)
        if index is None:
            raise ValueError("the layout has no EXTBlock")
        for cell in layout.each_cell():
            cell.shapes(index).clear()
    return operation


def cover_extblock():
    def operation(layout, top):
        top.shapes(layout.layer(*EXTBLOCK)).insert(top.bbox())
    return operation


OPERATIONS = {
    "strip_extblock": lambda: strip_extblock(),
    "cover_extblock": lambda: cover_extblock(),
    "remove_left_dummy": lambda: remove_device(0),
    "remove_right_dummy": lambda: remove_device(-1),
    "move_left_dummy": lambda: move_device(0, 10, 0),
    "move_first_segment": lambda: move_device(1, 20, 0),
    "untie_left_lower": lambda: untie(0, "lower"),
    "untie_left_upper": lambda: untie(0, "upper"),
    "first_to_b": lambda: regroup(1, 2),
    "second_to_a": lambda: regroup(2, 1),
    "wide_first_segment": lambda: widen(1, 10),
    "open_first_segment": lambda: remove_salblock(1),
    "swap_names": lambda: swap_names(),
}


def main():
    parser = argparse.ArgumentParser(description="Derive a test layout from a generated rppd pair GDS.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("operation", nargs="+", choices=sorted(OPERATIONS))
    args = parser.parse_args()
    derive(args.source, args.target, *(OPERATIONS[name]() for name in args.operation))


if __name__ == "__main__":
    sys.exit(main())
