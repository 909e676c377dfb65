import argparse
import random
import re
import sys
from pathlib import Path

import klayout.db as db

from garbled import SEED
from layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, VIA1, VIA2

MIRROR, CASCODE = 0, 1
DEVICES = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos")


def keep(text):
    return text


# The netlist beside the target is the source's, passed through netlist,
# which returns the new text or bytes. With netlist None the target has none.
def derive(source, target, *operations, netlist=keep):
    source, target = Path(source), Path(target)
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    for operation in operations:
        operation(layout, top)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(target), options)
    spice = target.with_suffix(".spice")
    if netlist is None:
        spice.unlink(missing_ok=True)
        return target
    text = netlist(source.with_suffix(".spice").read_text())
    if isinstance(text, bytes):
        spice.write_bytes(text)
    else:
        spice.write_text(text)
    return target


def order(gds):
    """Group of each column of the mirror row, dummies D, read from the netlist."""
    columns = []
    for line in Path(gds).with_suffix(".spice").read_text().splitlines():
        found = re.match(r"X([DRAB])\d+ ", line)
        if found:
            columns.append(found[1])
    return columns


def clusters(values):
    lines = []
    for value in sorted(values):
        if not lines or value - lines[-1] > 1000:
            lines.append(value)
    return lines


# Fingers are found by row and column, from the centre of each instance, so a
# finger that an earlier operation moved by a few nm is still found.
def fingers(top):
    found = [inst for inst in top.each_inst() if inst.cell.name.startswith(DEVICES)]
    rows = clusters(inst.bbox().center().y for inst in found)
    places = {}
    for inst in found:
        row = min(range(len(rows)), key=lambda k: abs(rows[k] - inst.bbox().center().y))
        places.setdefault(row, []).append(inst)
    return {(row, column): inst for row, members in places.items()
            for column, inst in enumerate(sorted(members, key=lambda i: i.bbox().center().x))}


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def replace(layout, cell, layer, shapes):
    index = layout.layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def own_copy(layout, instance, suffix):
    cell = layout.create_cell(f"{instance.cell.name}_{suffix}")
    cell.copy_shapes(instance.cell)
    instance.cell_index = cell.cell_index()
    return cell


def remove_finger(place):
    def operation(layout, top):
        fingers(top)[place].delete()
    return operation


def move_fingers(places, dx, dy):
    def operation(layout, top):
        found = fingers(top)
        for place in places:
            found[place].transform(db.Trans(dx, dy))
    return operation


# The gate contact pad is the finger's Metal1 that lies off its Activ.
def gate_pad(layout, instance):
    activ = db.Region(instance.cell.shapes(layout.layer(*ACTIV)))
    metal = db.Region(instance.cell.shapes(layout.layer(*METAL1)))
    return metal.not_interacting(activ).bbox().transformed(instance.trans)


# A dummy's gate is cut loose from the tie that runs over its pad to the
# ring. With contacts kept, the pad is a Metal1 island on its own net.
# Without, the gate poly reaches no Metal1 at all.
def float_gate(place, contacts=True):
    def operation(layout, top):
        instance = fingers(top)[place]
        pad = gate_pad(layout, instance)
        metal = region(layout, top, METAL1)
        metal.merged_semantics = False
        ties = metal.interacting(db.Region(pad))
        band = db.Box(pad.left - 40, ties.bbox().bottom - 10, pad.right + 40, ties.bbox().top + 10)
        replace(layout, top, METAL1, metal.not_interacting(db.Region(pad)) + (ties - db.Region(band)))
        if not contacts:
            cell = own_copy(layout, instance, "bare")
            inside = db.Region(pad.transformed(instance.trans.inverted()))
            replace(layout, cell, CONT, region(layout, cell, CONT).not_interacting(inside))
    return operation


# The gate rail of a row is the Metal1 over the gate pads of its active
# fingers. Its Metal2 at the end of the row loses the via2 to its own track
# and is strapped to the Metal2 that lands on the track of label instead, the
# nearest such landing.
def retie_gate_rail(row, label):
    def operation(layout, top):
        pad = gate_pad(layout, fingers(top)[(row, 1)])
        rail = region(layout, top, METAL1).merged().interacting(db.Region(pad))
        riser = region(layout, top, METAL2).merged().interacting(region(layout, top, VIA1) & rail)
        own = region(layout, top, VIA2) & riser
        point = next(shape.text_pos for layer in layout.layer_indexes()
                     for shape in top.shapes(layer).each() if shape.is_text() and shape.text_string == label)
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        track = region(layout, top, METAL3).merged().interacting(spot)
        landing = min((region(layout, top, VIA2) & track).each(),
                      key=lambda cut: abs(cut.bbox().center().x - own.bbox().center().x)).bbox()
        target = region(layout, top, METAL2).merged().interacting(db.Region(landing)).bbox()
        replace(layout, top, VIA2, region(layout, top, VIA2) - own)
        strap = db.Box(landing.left - 40, riser.bbox().bottom, landing.right + 40, target.top)
        top.shapes(layout.layer(*METAL2)).insert(strap)
    return operation


# The rail is slotted on both sides of the finger's gate pad, which leaves the
# pad on a Metal1 island with its contacts, and a Metal1 bridge above carries
# the rail over it. With slotted False only the bridge is drawn.
def cut_gate(place, slotted=True):
    def operation(layout, top):
        pad = gate_pad(layout, fingers(top)[place])
        rail = region(layout, top, METAL1).merged().interacting(db.Region(pad)).bbox()
        slots = db.Region([db.Box(pad.left - 200, rail.bottom - 10, pad.left - 100, rail.top + 10),
                           db.Box(pad.right + 100, rail.bottom - 10, pad.right + 200, rail.top + 10)])
        bridge = db.Region([db.Box(pad.left - 400, rail.bottom, pad.left - 240, rail.top + 600),
                            db.Box(pad.right + 240, rail.bottom, pad.right + 400, rail.top + 600),
                            db.Box(pad.left - 400, rail.top + 440, pad.right + 400, rail.top + 600)])
        if not slotted:
            slots = db.Region()
        replace(layout, top, METAL1, region(layout, top, METAL1) - slots + bridge)
    return operation


def remove_thick_oxide(places):
    def operation(layout, top):
        found = fingers(top)
        for place in places:
            cell = own_copy(layout, found[place], "thin")
            cell.shapes(layout.layer(*THICKGATEOX)).clear()
    return operation


# The finger's gate poly reaches further to the right over its Activ, so only
# its channel grows longer.
def lengthen_gate(place, grow):
    def operation(layout, top):
        cell = own_copy(layout, fingers(top)[place], "long")
        shapes = cell.shapes(layout.layer(*GATPOLY))
        poly = [shape.bbox() for shape in shapes.each()]
        shapes.clear()
        for box in poly:
            shapes.insert(db.Box(box.left, box.bottom, box.right + grow, box.top))
    return operation


def remove_labels(names):
    def operation(layout, top):
        for layer_index in layout.layer_indexes():
            shapes = top.shapes(layer_index)
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text_string in names:
                    shapes.erase(shape)
    return operation


# rings

def ring_polygons(layout, top):
    metal = region(layout, top, METAL1).merged()
    p_activ = region(layout, top, ACTIV) & region(layout, top, PSD)
    n_activ = (region(layout, top, ACTIV) - region(layout, top, PSD)) & region(layout, top, NWELL)
    rings = {}
    for polygon in metal.each():
        if not polygon.holes():
            continue
        shape = db.Region(polygon)
        if not (p_activ & shape).is_empty():
            rings["guard"] = polygon
        elif not (n_activ & shape).is_empty():
            rings["well"] = polygon
    return rings


# The slot crosses the right side of the ring at the height of the middle of
# its hole and reaches 10 nm past both edges.
def open_ring(which, width, layer=METAL1):
    def operation(layout, top):
        ring = ring_polygons(layout, top)[which]
        outer = ring.bbox()
        hole = db.Region([db.Polygon(list(ring.each_point_hole(n))) for n in range(ring.holes())]).bbox()
        y = hole.center().y
        slot = db.Box(hole.right - 10, y, outer.right + 10, y + width)
        replace(layout, top, layer, region(layout, top, layer) - db.Region(slot))
    return operation


# regrouping

# The links of a finger are its source/drain strips that rise on Metal2 to a
# track, each as the Metal2 bar and the via2 that lands it on the track.
def links(layout, top, instance):
    activ = db.Region(instance.cell.shapes(layout.layer(*ACTIV)))
    strips = db.Region(instance.cell.shapes(layout.layer(*METAL1))).interacting(activ)
    via1 = region(layout, top, VIA1)
    bars = [shape for shape in top.shapes(layout.layer(*METAL2)).each()]
    via2 = [shape for shape in top.shapes(layout.layer(*VIA2)).each()]
    found = {}
    for strip in strips.transformed(instance.trans).each():
        landing = via1.interacting(db.Region(strip))
        if landing.is_empty():
            continue
        bar = next(b for b in bars if not (db.Region(b.bbox()) & landing).is_empty())
        cut = next(v for v in via2 if bar.bbox().contains(v.bbox().center()))
        side = "left" if strip.bbox().center().x < instance.bbox().center().x else "right"
        found[side] = (bar, cut)
    return found


# Each finger in changes takes the tracks of another finger of its row, so
# its mirror device, and its cascode with it, joins that finger's group.
def regroup(changes, rows=(MIRROR, CASCODE)):
    def operation(layout, top):
        found = fingers(top)
        moves = []
        for column, like in changes.items():
            for row in rows:
                targets = links(layout, top, found[(row, like)])
                for side, (bar, cut) in links(layout, top, found[(row, column)]).items():
                    moves.append((bar, cut, targets[side][1].bbox().center().y))
        new = []
        for bar, cut, y in moves:
            box = cut.bbox()
            box = db.Box(box.left, y - box.height() // 2, box.right, y + box.height() // 2)
            span = bar.bbox()
            new.append((box, db.Box(span.left, min(span.bottom, box.bottom - 20),
                                    span.right, max(span.top, box.top + 20))))
        for bar, cut, _ in moves:
            cut.delete()
        for cut, bar in new:
            top.shapes(layout.layer(*VIA2)).insert(cut)
            top.shapes(layout.layer(*METAL2)).insert(bar)
    return operation


# The cascode's drain lands on the track of its own source instead of its
# output track, which shorts the cascode across.
def short_cascode(column):
    def operation(layout, top):
        found = links(layout, top, fingers(top)[(CASCODE, column)])
        (bar, cut), (_, source) = found["left"], found["right"]
        box, y = cut.bbox(), source.bbox().center().y
        span = bar.bbox()
        cut.delete()
        top.shapes(layout.layer(*VIA2)).insert(
            db.Box(box.left, y - box.height() // 2, box.right, y + box.height() // 2))
        top.shapes(layout.layer(*METAL2)).insert(
            db.Box(span.left, y - box.height() // 2 - 20, span.right, span.top))
    return operation


# netlist edits

def device_lines(text):
    return [line for line in text.splitlines() if re.match(r"X[DRAB]C?\d+ ", line)]


def add_finger(group, row=MIRROR):
    prefix = f"X{group}{'C' if row == CASCODE else ''}"

    def edit(text):
        line = next(l for l in device_lines(text) if re.match(rf"{prefix}\d+ ", l))
        extra = f"{prefix}99 " + line.split(" ", 1)[1]
        return text.replace("\n.ends", f"\n{extra}\n.ends")
    return edit


# The fingers named, both mirror device and cascode, take the nets of the
# first finger of group.
def regroup_netlist(names, group):
    def edit(text):
        lines = text.splitlines()
        template = {row: next(l for l in lines if re.match(rf"X{group}{row}1 ", l)).split()
                 for row in ("", "C")}
        out = []
        for line in lines:
            words = line.split()
            found = re.match(r"X([RAB])(C?)(\d+)$", words[0]) if words else None
            if found and f"{found[1]}{found[3]}" in names:
                words[1:5] = template[found[2]][1:5]
                words[0] = f"X{group}{found[2]}{found[3]}{found[1]}"
                line = " ".join(words)
            out.append(line)
        return "\n".join(out) + "\n"
    return edit


# Edits of the third device line, as pattern and replacement.
LINE_EDITS = {
    "missing_length": (r" l=\S+", ""),
    "bare_width": (r" w=(\S+)u", r" w=\1"),
    "two_fingers": (r" ng=1", " ng=2"),
}


def garble(kind):
    def edit(text):
        if kind == "random":
            generator = random.Random(SEED)
            return bytes(generator.randrange(256) for _ in range(4096))
        if kind == "truncated":
            return text[: len(text) // 2]
        if kind == "missing_net":
            line = device_lines(text)[2]
            words = line.split()
            return text.replace(line, " ".join(words[:2] + words[3:]))
        if kind == "renamed":
            return text.replace(".subckt ", ".subckt other_", 1).replace(".ends ", ".ends other_", 1)
        if kind == "model":
            line = device_lines(text)[2]
            return text.replace(line, line.replace("sg13_", "sg13g2_", 1))
        if kind in LINE_EDITS:
            line = device_lines(text)[2]
            old, new = LINE_EDITS[kind]
            return text.replace(line, re.sub(old, new, line, count=1))
        raise ValueError(kind)
    return edit


def main():
    parser = argparse.ArgumentParser(description="Derive a test layout from a generated mirror GDS.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--remove", nargs=2, type=int, metavar=("ROW", "COLUMN"))
    parser.add_argument("--move", nargs=4, type=int, metavar=("ROW", "COLUMN", "DX", "DY"),
                        help="move one finger by DX, DY nm")
    parser.add_argument("--float-gate", nargs=2, type=int, metavar=("ROW", "COLUMN"))
    parser.add_argument("--open", choices=["guard", "well"], help="cut the ring's Metal1 5 nm wide")
    parser.add_argument("--no-netlist", action="store_true")
    args = parser.parse_args()
    operations = []
    if args.remove:
        operations.append(remove_finger(tuple(args.remove)))
    if args.move:
        row, column, dx, dy = args.move
        operations.append(move_fingers([(row, column)], dx, dy))
    if args.float_gate:
        operations.append(float_gate(tuple(args.float_gate)))
    if args.open:
        operations.append(open_ring(args.open, 5))
    derive(args.source, args.target, *operations, netlist=None if args.no_netlist else keep)


if __name__ == "__main__":
    sys.exit(main())
