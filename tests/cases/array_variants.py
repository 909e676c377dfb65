import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, PSD, VIA1, VIA2
from pair_variants import derive, region, replace, ring_polygon, swap_names

UNIT = "sg13_lv_nmos"


def owners(gds):
    """Group of every place of a generated array, read from its netlist.

    A place is (row, column) from the lower left, counted over the whole
    array with its dummy ring. A dummy's group is D.
    """
    groups = {}
    for line in Path(gds).with_suffix(".spice").read_text().splitlines():
        active = re.match(r"XM(\d+)_(\d+) (\S+) ", line)
        dummy = re.match(r"XD(\d+)_(\d+) ", line)
        if active:
            groups[(int(active[1]) + 1, int(active[2]) + 1)] = active[3]
        elif dummy:
            groups[(int(dummy[1]), int(dummy[2]))] = "D"
    return groups


def lines_of(values):
    lines = []
    for value in sorted(values):
        if not lines or value - lines[-1] > 1000:
            lines.append(value)
    return lines


# Units are found by their place in the grid, not their exact origin, so a
# unit that an earlier operation moved by a few nm is still found.
def units(top):
    found = [inst for inst in top.each_inst() if inst.cell.name.startswith(UNIT)]
    xs = lines_of(inst.trans.disp.x for inst in found)
    ys = lines_of(inst.trans.disp.y for inst in found)

    def nearest(lines, value):
        return min(range(len(lines)), key=lambda k: abs(lines[k] - value))

    return {(nearest(ys, inst.trans.disp.y), nearest(xs, inst.trans.disp.x)): inst for inst in found}


def strips(layout, instance):
    shapes = [shape.bbox() for shape in instance.cell.shapes(layout.layer(*METAL1)).each()]
    drain = min(shapes, key=lambda box: box.left).transformed(instance.trans)
    source = max(shapes, key=lambda box: box.right).transformed(instance.trans)
    return drain, source


def cut(x, y):
    return db.Box(x - 95, y - 95, x + 95, y + 95)


def remove_unit(place):
    def operation(layout, top):
        units(top)[place].delete()
    return operation


def move_units(places, dx, dy):
    def operation(layout, top):
        found = units(top)
        for place in places:
            found[place].transform(db.Trans(dx, dy))
    return operation


# The unit is drawn as the other variant of the generator's cell, with its
# gate contacts on the other side. Its source strip then moves and is joined
# back to the tie that reached the old one. Its gate is left on its own net.
def flip_unit(place):
    def operation(layout, top):
        instance = units(top)[place]
        _, before = strips(layout, instance)
        other = next(cell for cell in layout.each_cell()
                     if cell.name.startswith(UNIT) and cell.cell_index() != instance.cell_index)
        instance.cell_index = other.cell_index()
        _, after = strips(layout, instance)
        top.shapes(layout.layer(*METAL1)).insert(before + after)
    return operation


def edit_boxes(layout, cell, layer, edit):
    shapes = cell.shapes(layout.layer(*layer))
    boxes = [edit(shape.bbox()) for shape in shapes.each()]
    shapes.clear()
    for box in boxes:
        shapes.insert(box)


# The unit gets a copy of its cell with the Activ grown by the same amount at
# both ends, so its channel keeps its centre and only its width changes.
def widen_unit(place, grow):
    def operation(layout, top):
        instance = units(top)[place]
        cell = layout.create_cell(f"{instance.cell.name}_wide")
        cell.copy_shapes(instance.cell)
        edit_boxes(layout, cell, ACTIV, lambda box: box.enlarged(0, grow))
        instance.cell_index = cell.cell_index()
    return operation


# The unit gets a copy of its cell whose gate poly reaches further to the
# right, or whose Activ stops short at the top. The poly and Activ still
# overhang each other there, so only the channel changes and the outline
# stays the same.
def resize_gate(place, longer=0, narrower=0):
    def operation(layout, top):
        instance = units(top)[place]
        cell = layout.create_cell(f"{instance.cell.name}_gate")
        cell.copy_shapes(instance.cell)
        edit_boxes(layout, cell, GATPOLY,
                   lambda box: db.Box(box.left, box.bottom, box.right + longer, box.top))
        edit_boxes(layout, cell, ACTIV,
                   lambda box: db.Box(box.left, box.bottom, box.right, box.top - narrower))
        instance.cell_index = cell.cell_index()
    return operation


# A dummy becomes an active unit of its neighbour's group: its drain is cut
# free of the tie to the tap rail and joined on Metal2 to the neighbour's
# drain riser. The Metal2 bar runs above the neighbour's source pad, which
# reaches 0.3 um above the channel, and below the VB jumper, which starts
# 45 nm above the Activ.
def activate_dummy(place, neighbour):
    def operation(layout, top):
        found = units(top)
        drain, _ = strips(layout, found[place])
        target, _ = strips(layout, found[neighbour])
        tie = db.Box(drain.left - 20, drain.bottom - 300, drain.right + 40, drain.top + 20)
        replace(layout, top, METAL1, region(layout, top, METAL1) - db.Region(tie))
        center = drain.center()
        top.shapes(layout.layer(*VIA1)).insert(cut(center.x, center.y))
        riser_y = found[neighbour].trans.disp.y
        half_width = found[neighbour].cell.bbox_per_layer(layout.layer(*ACTIV)).height() // 2
        low, high = riser_y + 320, riser_y + half_width + 25
        bars = [db.Box(drain.left, center.y - 150, drain.right, high),
                db.Box(min(drain.left, target.left), low, max(drain.right, target.right), high)]
        for bar in bars:
            top.shapes(layout.layer(*METAL2)).insert(bar)
    return operation


def drain_via(layout, top, instance):
    drain, _ = strips(layout, instance)
    y = instance.trans.disp.y
    above = [shape.bbox() for shape in region(layout, top, VIA2).each()
             if drain.left <= shape.bbox().center().x <= drain.right and shape.bbox().bottom > y]
    return drain, min(above, key=lambda box: box.bottom)


# Two units of one row trade groups: each drain via moves to the other
# unit's track, and each riser is stretched to reach it.
def swap_drains(first, second):
    def operation(layout, top):
        found = units(top)
        (drain_a, via_a), (drain_b, via_b) = (drain_via(layout, top, found[p]) for p in (first, second))
        tracks = region(layout, top, METAL3)
        risers = region(layout, top, METAL2)
        moved = []
        for drain, old, new in ((drain_a, via_a, via_b), (drain_b, via_b, via_a)):
            box = db.Box(old.left, new.bottom, old.right, new.top)
            if not (db.Region(box) - tracks).is_empty():
                raise ValueError(f"no track of the other group above the drain at {drain.center()}")
            riser = risers.interacting(db.Region(old)).bbox()
            top.shapes(layout.layer(*METAL2)).insert(
                db.Box(riser.left, riser.bottom, riser.right, max(riser.top, new.top + 50)))
            moved.append(box)
        kept = region(layout, top, VIA2) - db.Region(via_a) - db.Region(via_b)
        replace(layout, top, VIA2, kept + db.Region(moved))
    return operation


# The drain contacts sit inside the unit cell, so the cell is flattened first
# and only the contacts of the one unit are removed. It must be the last
# operation, since it leaves no unit instances behind.
def unwire_drain(place):
    def operation(layout, top):
        drain, _ = strips(layout, units(top)[place])
        top.flatten(True)
        replace(layout, top, CONT, region(layout, top, CONT) - db.Region(drain))
    return operation


def center_hole(layout, top):
    ring = ring_polygon(layout, top)
    middle = db.Region([inst.bbox() for inst in top.each_inst()]).bbox().center()
    for n in range(ring.holes()):
        hole = db.Polygon(list(ring.each_point_hole(n)))
        if hole.inside(middle):
            return ring.bbox(), hole.bbox()
    raise ValueError("no hole of the ring holds the middle of the array")


# The cut goes through the right side of the ring beside the middle row, so
# that no tap rail bridges it.
def ring_gap(width, layer=METAL1):
    def operation(layout, top):
        outer, hole = center_hole(layout, top)
        y = hole.center().y
        slot = db.Box(hole.right - 10, y, outer.right + 10, y + width)
        replace(layout, top, layer, region(layout, top, layer) - db.Region(slot))
    return operation


# Everything below the row-0 tap rail goes, the ends of the two sides
# included, so that the rail is the lowest Metal1 and p+ Activ left.
def cut_below_rail():
    def operation(layout, top):
        ring = ring_polygon(layout, top)
        outer = ring.bbox()
        slot = min((db.Polygon(list(ring.each_point_hole(n))).bbox() for n in range(ring.holes())),
                   key=lambda hole: hole.bottom)
        band = db.Box(outer.left - 10, outer.bottom - 10, outer.right + 10, slot.top)
        for layer in (METAL1, CONT, ACTIV, PSD):
            replace(layout, top, layer, region(layout, top, layer) - db.Region(band))
    return operation


def poly_over_rail():
    def operation(layout, top):
        _, hole = center_hole(layout, top)
        found = units(top)
        middle = min(found.values(), key=lambda inst: abs(inst.trans.disp.y - hole.center().y)
                     + abs(inst.trans.disp.x - hole.center().x))
        x = middle.bbox().right
        strap = db.Box(x, hole.bottom - 400, x + 200, hole.bottom + 100)
        top.shapes(layout.layer(*GATPOLY)).insert(strap)
    return operation


def main():
    parser = argparse.ArgumentParser(description="Derive a test layout from a generated unit array GDS.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--remove", nargs=2, type=int, metavar=("ROW", "COLUMN"))
    parser.add_argument("--gap", type=int, metavar="NM", help="cut the ring's Metal1 this wide")
    parser.add_argument("--swap", nargs=2, metavar="NAME", help="exchange two group names")
    parser.add_argument("--move", nargs=4, type=int, metavar=("ROW", "COLUMN", "DX", "DY"),
                        help="move one unit or dummy by DX, DY nm")
    parser.add_argument("--longer-gate", nargs=3, type=int, metavar=("ROW", "COLUMN", "NM"),
                        help="lengthen the gate of one unit")
    args = parser.parse_args()
    operations = []
    if args.remove:
        operations.append(remove_unit(tuple(args.remove)))
    if args.gap:
        operations.append(ring_gap(args.gap))
    if args.swap:
        operations.append(swap_names([tuple(args.swap)]))
    if args.move:
        row, column, dx, dy = args.move
        operations.append(move_units([(row, column)], dx, dy))
    if args.longer_gate:
        row, column, grow = args.longer_gate
        operations.append(resize_gate((row, column), longer=grow))
    derive(args.source, args.target, *operations)


if __name__ == "__main__":
    sys.exit(main())
