import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

CENTROID_LIMIT_NM = 5
DUMMY_LIMIT_NM = 5
SIZE_LIMIT_NM = 5

LAYERS = {
    "activ": (1, 0),
    "activ_mask": (1, 20),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "res": (24, 0),
    "trans": (26, 0),
    "salblock": (28, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "emwind": (33, 0),
    "substrate": (40, 0),
    "thickgateox": (44, 0),
    "pwell_block": (46, 21),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "polyres": (128, 0),
}

# As in the kit's LVS deck, no MOS device is extracted where any of these
# layers covers the gate.
MOS_EXCLUDE = ["pwell_block", "nsd", "nsd_block", "trans", "emwind", "salblock", "res", "polyres",
               "activ_mask", "substrate"]

LABELS = {
    "metal1_label": ((8, 25), "metal1"),
    "metal2_label": ((10, 25), "metal2"),
    "metal3_label": ((30, 25), "metal3"),
    "metal4_label": ((50, 25), "metal4"),
    "metal5_label": ((67, 25), "metal5"),
}

WIRING = ["cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]


class NpnKind:
    name = "npn13G2"
    terminals = ("collector", "base", "emitter")
    matched = "collector"
    marks = ("collector",)
    tie = "guard"
    stray = "emitter window at {place} lies outside any npn13G2 outline (TRANS)"

    # Terminals are found from the same layers the kit uses to recognise an
    # npn13G2, so the check and LVS agree on what a device is. A TRANS outline
    # with an emitter window marks the device, the Activ inside it away from
    # the emitter is the collector, and the nSD.block around it is the base.
    def derive(self, layers):
        marker = layers["trans"].interacting(layers["emwind"])
        emitter = layers["emwind"] & marker
        collector = (layers["activ"] & marker).not_overlapping(
            layers["emwind"] + layers["activ_mask"] + layers["nsd_block"])
        base = (layers["nsd_block"] & marker) - layers["emwind"] - layers["activ_mask"]
        return {
            "marker": marker,
            "stray": layers["emwind"].not_inside(layers["trans"]),
            "collector": collector,
            "base": base,
            "emitter": emitter,
        }

    def connect(self, l2n, derived, layers):
        for terminal in ("collector", "base"):
            l2n.connect(derived[terminal])
            l2n.connect(derived[terminal], layers["cont"])
        l2n.connect(derived["emitter"])
        l2n.connect(derived["emitter"], layers["metal1"])

    def markers(self, derived):
        return derived["marker"].merged().each()

    def place(self, marker, shapes):
        box = shapes["emitter"].interacting(db.Region(marker)).bbox()
        return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2), marker.bbox()

    # The outline is compared besides the emitter window, because a device
    # drawn with another collector or base around the same emitter shows only
    # there.
    def measure(self, marker, shapes, dbu):
        windows = shapes["emitter"].interacting(db.Region(marker))
        window = windows.bbox()
        outline = marker.bbox()
        return [
            Measure("an emitter window of", shape_of(windows),
                    f"{um(window.width(), dbu)} x {um(window.height(), dbu)} um"),
            Measure("an outline (TRANS) of", (outline.width(), outline.height()),
                    f"{um(outline.width(), dbu)} x {um(outline.height(), dbu)} um"),
        ]

    def pins(self, marker, shapes):
        inside = db.Region(marker)
        return [(name, name, next(shapes[name].interacting(inside).each(), None))
                for name in self.terminals]

    def settle(self, device, ring, ring_name):
        device.tie, device.tie_name = ring, ring_name
        return None


class MosKind:
    terminals = ("drain", "gate", "source")
    matched = "drain"
    marks = ("drain",)

    def __init__(self, name, polarity, thick):
        self.name = name
        self.polarity = polarity
        self.thick = thick
        self.tie = "well" if polarity == "p" else "guard"

    # As in the kit's LVS deck, an n-channel is GatPoly over Activ that is
    # neither p+ nor blocked and lies outside the n-well, a p-channel is
    # GatPoly over p+ Activ inside the n-well, and ThickGateOx over the gate
    # makes either an hv device. Source and drain are the rest of that Activ,
    # so the p+ rails and the n+ well taps never count as devices.
    def derive(self, layers):
        excluded = db.Region()
        for name in MOS_EXCLUDE:
            excluded += layers[name]
        if self.polarity == "n":
            activ = layers["activ"] - layers["psd"] - layers["nsd_block"] - layers["nwell"]
        else:
            activ = layers["activ"] & layers["psd"] & layers["nwell"]
        poly = layers["gatpoly"] - layers["polyres"] - layers["res"]
        gates = poly & activ
        channel = gates - excluded
        if self.thick:
            channel &= layers["thickgateox"]
        else:
            channel -= layers["thickgateox"]
        return {
            "channel": channel,
            "diffusion": activ.interacting(channel) - gates,
            "poly": poly,
        }

    def connect(self, l2n, derived, layers):
        for role in ("diffusion", "poly"):
            l2n.connect(derived[role])
            l2n.connect(derived[role], layers["cont"])

    def markers(self, derived):
        return derived["channel"].merged().each()

    # The outline is the unit's Activ and gate poly, which is the same for a
    # unit whatever side its gate contacts are on.
    def place(self, marker, shapes):
        inside = db.Region(marker)
        box = marker.bbox()
        outline = (shapes["diffusion"].interacting(inside).bbox() + box
                   + shapes["poly"].interacting(inside).bbox())
        return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2), outline

    # L runs from source to drain, so it lies along x when the diffusion
    # reaches past the channel to the left or right.
    def measure(self, marker, shapes, dbu):
        box = marker.bbox()
        diffusion = shapes["diffusion"].interacting(db.Region(marker)).bbox()
        along_x = diffusion.left < box.left or diffusion.right > box.right
        length, width = (box.width(), box.height()) if along_x else (box.height(), box.width())
        return [Measure("a gate of", (shape_of(db.Region(marker)), along_x),
                        f"W {um(width, dbu)} um and L {um(length, dbu)} um", (width, length))]

    def pins(self, marker, shapes):
        inside = db.Region(marker)
        center = marker.bbox().center()
        sides = list(shapes["diffusion"].interacting(inside).each())
        pins = [("gate", "poly", next(shapes["poly"].interacting(inside).each(), None))]
        if len(sides) != 2:
            return pins + [("source/drain pair", "diffusion", None)]
        for side in sides:
            point = side.bbox().center()
            if point.x != center.x:
                label = "left" if point.x < center.x else "right"
            else:
                label = "lower" if point.y < center.y else "upper"
            pins.append((f"{label} source/drain", "diffusion", side))
        return pins

    # A lone device, as the gradient study settles its units, has its source
    # on the ring itself.
    def settle(self, device, ring, ring_name):
        device.tie, device.tie_name = ring, ring_name
        return resolve(device, {ring: 0})


class RppdKind:
    name = "rppd"
    terminals = ("upper head", "lower head")
    matched = "upper head"
    marks = terminals
    tie = "guard"
    stray = "PolyRes at {place} is no rppd body, it lacks pSD or SalBlock or has nSD or nSD.block over it"

    # As in the kit's LVS deck, the body is PolyRes over pSD and SalBlock with
    # neither nSD nor nSD.block, and the heads are the GatPoly that meets it.
    # The deck also asks for EXTBlock over the body. That is left to LVS, so
    # that a segment is found the same with EXTBlock or without it.
    def derive(self, layers):
        body = ((layers["polyres"] & layers["psd"] & layers["salblock"])
                - layers["nsd_block"] - layers["nsd"])
        return {
            "body": body,
            "stray": layers["polyres"].not_interacting(body),
            "head": layers["gatpoly"].interacting(body) - body,
        }

    def connect(self, l2n, derived, layers):
        l2n.connect(derived["head"])
        l2n.connect(derived["head"], layers["cont"])

    def markers(self, derived):
        return derived["body"].merged().each()

    def place(self, marker, shapes):
        box = marker.bbox()
        outline = box + shapes["head"].interacting(db.Region(marker)).bbox()
        return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2), outline

    # L runs from head to head, so it lies along x when a head reaches past
    # the body to the left or right.
    def measure(self, marker, shapes, dbu):
        box = marker.bbox()
        heads = shapes["head"].interacting(db.Region(marker)).bbox()
        along_x = heads.left < box.left or heads.right > box.right
        length, width = (box.width(), box.height()) if along_x else (box.height(), box.width())
        return [Measure("a body of", (shape_of(db.Region(marker)), along_x),
                        f"W {um(width, dbu)} um and L {um(length, dbu)} um")]

    # The heads of a segment both go to one side of the pair, so either could
    # name its group. A segment along x takes its right head as the upper one.
    def pins(self, marker, shapes):
        center = marker.bbox().center()
        found = {"upper head": [], "lower head": []}
        for head in shapes["head"].interacting(db.Region(marker)).each():
            point = head.bbox().center()
            found["upper head" if (point.y, point.x) > (center.y, center.x) else "lower head"].append(head)
        return [(name, "head", heads[0] if len(heads) == 1 else None) for name, heads in found.items()]

    def settle(self, device, ring, ring_name):
        device.tie, device.tie_name = ring, ring_name
        return None


KINDS = [NpnKind(), MosKind("sg13_lv_nmos", "n", False), MosKind("sg13_hv_nmos", "n", True),
         MosKind("sg13_lv_pmos", "p", False), MosKind("sg13_hv_pmos", "p", True), RppdKind()]
KIND = {kind.name: kind for kind in KINDS}


@dataclass
class Device:
    kind: str
    marker: db.Box
    x: Fraction
    y: Fraction
    terminals: tuple
    matched: str
    dbu: float = 0.001
    measures: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)
    names: dict = field(default_factory=dict)
    tie: int = None
    tie_name: str = ""


@dataclass
class Measure:
    what: str
    key: tuple
    text: str
    size: tuple = None


@dataclass
class Axis:
    name: str
    runs: list
    index: dict
    pitch: Fraction
    origin: Fraction

    def place(self, device):
        return self.origin + self.index[id(device)] * self.pitch


@dataclass
class Group:
    terminal: str
    net: str
    devices: list
    x: Fraction = Fraction(0)
    y: Fraction = Fraction(0)
    dx_nm: Fraction = Fraction(0)
    dy_nm: Fraction = Fraction(0)

    @property
    def offset_nm(self):
        return max(abs(self.dx_nm), abs(self.dy_nm))


@dataclass
class CellResult:
    path: str
    cell: str = ""
    faults: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    dummies: int = 0
    dbu: float = 0.001
    summary: str = ""

    @property
    def passed(self):
        return not self.faults

    def lines(self):
        where = f"{self.cell} ({self.path})" if self.cell else self.path
        if self.passed:
            return [f"PASS {where}: {self.summary}"]
        count = len(self.faults)
        lines = [f"FAIL {where}: {count} fault{'s' if count > 1 else ''}"]
        lines += [f"  {self.cell or Path(self.path).name}: {fault}" for fault in self.faults]
        return lines


def flat(region):
    return db.Region(list(region.each()))


def inner_point(polygon):
    if polygon.is_box():
        return polygon.bbox().center()
    piece = max(polygon.decompose_convex(), key=lambda p: p.area())
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def um(value, dbu):
    text = f"{float(value) * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def nm_per_unit(dbu):
    return Fraction(dbu).limit_denominator(10**9) * 1000


def shape_of(region):
    box = region.bbox()
    return tuple(sorted(str(polygon.moved(-box.left, -box.bottom)) for polygon in region.merged().each()))


def nm(value, sign=False):
    text = f"{float(value):.1f}".rstrip("0").rstrip(".")
    if text == "-0":
        text = "0"
    if sign and not text.startswith("-") and text != "0":
        text = "+" + text
    return text


class Extraction:
    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name, (layer, datatype) in LAYERS.items():
            self.layers[name] = self.l2n.make_layer(layout.layer(layer, datatype), name)
        labels = {}
        for name, ((layer, datatype), _) in LABELS.items():
            labels[name] = self.l2n.make_text_layer(layout.layer(layer, datatype), name)

        self.tap = (self.layers["activ"] & self.layers["psd"]) - self.layers["nwell"]
        self.l2n.register(self.tap, "tap")
        self.well_tap = ((self.layers["activ"] - self.layers["psd"] - self.layers["nsd_block"])
                         & self.layers["nwell"])
        self.l2n.register(self.well_tap, "well_tap")
        self.derived = {}
        for kind in KINDS:
            derived = kind.derive(self.layers)
            for role, region in derived.items():
                self.l2n.register(region, f"{kind.name}_{role}")
            self.derived[kind.name] = derived

        # connectivity
        for name in WIRING:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(WIRING, WIRING[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for tap in (self.tap, self.well_tap):
            self.l2n.connect(tap)
            self.l2n.connect(tap, self.layers["cont"])
        for name, (_, conductor) in LABELS.items():
            self.l2n.connect(self.layers[conductor], labels[name])
        for kind in KINDS:
            kind.connect(self.l2n, self.derived[kind.name], self.layers)
        self.l2n.extract_netlist()
        self.wired = {}
        self.labels = {}

    def net(self, region, polygon):
        point = inner_point(polygon)
        net = self.l2n.probe_net(region, point)
        if net is None:
            return None, point
        if net.cluster_id not in self.wired:
            shapes = self.l2n.shapes_of_net(net, self.layers["metal1"], True)
            self.wired[net.cluster_id] = not shapes.is_empty()
        return (net if self.wired[net.cluster_id] else None), point

    def net_name(self, net, point):
        if net.name:
            self.labels[net.cluster_id] = net.name
            return net.name
        return f"the unnamed net at ({um(point.x, self.dbu)}, {um(point.y, self.dbu)}) um"


def where(device, dbu):
    return f"({um(device.x, dbu)}, {um(device.y, dbu)}) um"


def find_devices(extraction, result):
    dbu = extraction.dbu
    devices = []
    for kind in KINDS:
        derived = extraction.derived[kind.name]
        for shape in derived.get("stray", db.Region()).each():
            center = shape.bbox().center()
            place = f"({um(center.x, dbu)}, {um(center.y, dbu)}) um"
            result.faults.append(f"{kind.stray.format(place=place)}, the device cannot be recognised")
        shapes = {role: flat(region) for role, region in derived.items()}
        for marker in kind.markers(derived):
            x, y, outline = kind.place(marker, shapes)
            device = Device(kind.name, outline, x, y, kind.terminals, kind.matched, dbu,
                            kind.measure(marker, shapes, dbu))
            for name, role, pin in kind.pins(marker, shapes):
                if pin is None:
                    result.faults.append(
                        f"{kind.name} at {where(device, dbu)} has no {name} terminal, "
                        f"its net cannot be resolved")
                    continue
                net, point = extraction.net(derived[role], pin)
                if net is None:
                    result.faults.append(
                        f"{kind.name} at {where(device, dbu)}: its {name} does not reach Metal1, "
                        f"its net cannot be resolved")
                    continue
                device.nets[name] = net.cluster_id
                device.names[name] = extraction.net_name(net, point)
            devices.append(device)
    devices.sort(key=lambda d: (d.y, d.x))
    return devices


def ring_candidates(extraction):
    metal1 = flat(extraction.layers["metal1"]).merged()
    for polygon in metal1.each():
        if polygon.holes():
            yield polygon


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def in_holes(polygon, points):
    holes = holes_of(polygon)
    return all(any(hole.inside(point) for hole in holes) for point in points)


# Stretches of each side of the polygon's bounding box that the polygon does
# not reach, measured on a strip one database unit deep inside the box.
def open_sides(polygon, dbu):
    shape = db.Region(polygon)
    box = polygon.bbox()
    strips = [
        ("bottom", "x", db.Box(box.left, box.bottom, box.right, box.bottom + 1)),
        ("top", "x", db.Box(box.left, box.top - 1, box.right, box.top)),
        ("left", "y", db.Box(box.left, box.bottom, box.left + 1, box.top)),
        ("right", "y", db.Box(box.right - 1, box.bottom, box.right, box.top)),
    ]
    found = []
    for side, axis, strip in strips:
        gaps = [gap.bbox() for gap in (db.Region(strip) - shape).merged().each()]
        if not gaps:
            continue
        spans = sorted((gap.left, gap.right) if axis == "x" else (gap.bottom, gap.top) for gap in gaps)
        stretches = " and ".join(f"{um(low, dbu)} to {um(high, dbu)}" for low, high in spans)
        found.append(f"on its {side} side from {axis} = {stretches} um")
    return found


RINGS = {
    "guard": ("guard ring", "p+", "devices"),
    "well": ("well-tap ring", "n+", "devices in the n-well"),
}


# The guard ring is the merged Metal1 polygon around every device, and its
# outline and that of the p+ Activ loop under it must each fill their bounding
# box, so that all four sides run unbroken along the outer edge. A tap rail
# can close a loop in place of a missing or cut side, but it lies set back
# from that edge and so leaves the edge open there. The well-tap ring is found
# the same way over n+ Activ in the n-well, around the devices in the well. A
# loop with no Activ of its own doping under it is the other ring, or wiring.
def check_ring(extraction, devices, result, which="guard"):
    title, doping, members = RINGS[which]
    dbu = extraction.dbu
    points = [db.Point(int(d.x), int(d.y)) for d in devices]
    tap = flat(extraction.tap if which == "guard" else extraction.well_tap).merged()
    contacts = flat(extraction.layers["cont"])
    if devices:
        missing = f"no closed {title} on Metal1 encloses all {len(devices)} {members}"
        around = "the outer Metal1 loop around them"
    else:
        missing = f"no closed {title} on Metal1 found"
        around = "the outer Metal1 loop"
    faults = []
    for polygon in ring_candidates(extraction):
        outline = db.Polygon(list(polygon.each_point_hull()))
        if not all(outline.inside(point) for point in points):
            continue
        under = (tap & db.Region(polygon)).merged()
        if under.is_empty():
            continue
        gaps = open_sides(polygon, dbu)
        if gaps:
            faults.append((0, f"{missing}, {around} is open {' and '.join(gaps)}"))
            continue
        loops = [p for p in under.each() if p.holes() and in_holes(p, points)]
        if not loops:
            faults.append((1, f"the {title}'s Metal1 is closed but the {doping} Activ under it is open"))
            continue
        gaps = open_sides(loops[0], dbu)
        if gaps:
            faults.append((1, f"the {title}'s Metal1 is closed but the {doping} Activ under it is open "
                              f"{' and '.join(gaps)}"))
            continue
        ties = contacts & db.Region(loops[0])
        if ties.is_empty():
            faults.append((2, f"the {title} has no contacts between its {doping} Activ and its Metal1"))
            continue
        net = extraction.l2n.probe_net(extraction.layers["cont"], next(ties.each()).bbox().center())
        if net is None:
            faults.append((3, f"the {title}'s net cannot be resolved"))
            continue
        if net.name:
            extraction.labels[net.cluster_id] = net.name
        return net.cluster_id, net.name or f"the {title} net"
    if faults:
        result.faults.append(max(faults, key=lambda fault: fault[0])[1])
    else:
        result.faults.append(missing)
    return None, None


# Devices whose outlines overlap across the line's direction share a line.
def lines_of(devices, along):
    low, high, position = ("bottom", "top", "x") if along == "x" else ("left", "right", "y")
    lines = []
    for device in sorted(devices, key=lambda d: (getattr(d.marker, low), getattr(d, position))):
        if lines and getattr(device.marker, low) < max(getattr(d.marker, high) for d in lines[-1]):
            lines[-1].append(device)
        else:
            lines.append([device])
    return [sorted(line, key=lambda d: getattr(d, position)) for line in lines]


def rows_of(devices):
    return lines_of(devices, "x")


def columns_of(devices):
    return lines_of(devices, "y")


def mean(values):
    values = list(values)
    return Fraction(sum(values), len(values))


def is_dummy(device, tie=None):
    tie = device.tie if tie is None else tie
    return all(net == tie for net in device.nets.values())


# A device with its matched terminal on the tie net, or a resistor with
# either head there, counts as a dummy and must have all its terminals there.
def check_dummies(devices, dbu, result):
    complete = True
    loose_dummies = set()
    for device in devices:
        if is_dummy(device):
            continue
        tied = [name for name in KIND[device.kind].marks if device.nets[name] == device.tie]
        if not tied:
            continue
        loose = [name for name in device.terminals if device.nets[name] != device.tie]
        result.faults.append(
            f"{device.kind} at {where(device, dbu)} has its {tied[0]} on {device.tie_name} "
            f"but its {loose[0]} on {device.names[loose[0]]}, a dummy must be tied off whole")
        loose_dummies.add(id(device))
    rows = rows_of(devices)
    if len(rows) > 2:
        return check_perimeter(devices, rows, dbu, result, loose_dummies)
    for row in rows:
        height = um(mean(d.y for d in row), dbu)
        ends = [("left", row[0]), ("right", row[-1])] if len(row) > 1 else [("only", row[0])]
        for side, device in ends:
            if is_dummy(device):
                continue
            complete = False
            if id(device) not in loose_dummies:
                result.faults.append(
                    f"no dummy at the {side} end of the row at y = {height} um, the end device at "
                    f"{where(device, dbu)} {active_on(device)}")
        if complete:
            check_dummy_counts(row, height, result)
    return complete


# A row takes as many dummies at its left end as at its right, so that both
# end devices see the same surroundings.
def check_dummy_counts(row, height, result):
    counts = []
    for ends in (row, row[::-1]):
        count = 0
        while count < len(ends) and is_dummy(ends[count]):
            count += 1
        counts.append(count)
    left, right = counts
    if left != right and left < len(row):
        result.faults.append(
            f"the row at y = {height} um has {left} dumm{'ies' if left > 1 else 'y'} at its left end "
            f"and {right} at its right end, a row takes as many at both ends")


def active_on(device):
    return f"is active with its {device.matched} on {device.names[device.matched]}"


# Devices in three or more rows form an array, which needs a dummy in every
# place of its outer rows and columns rather than at the row ends alone.
def check_perimeter(devices, rows, dbu, result, loose_dummies):
    columns = columns_of(devices)
    column_of = {id(d): c for c, column in enumerate(columns) for d in column}
    places = {(r, column_of[id(d)]): d for r, row in enumerate(rows) for d in row}
    xs = [um(mean(d.x for d in column), dbu) for column in columns]
    ys = [um(mean(d.y for d in row), dbu) for row in rows]
    last_row, last_column = len(rows) - 1, len(columns) - 1

    complete = True
    for r in range(len(rows)):
        for c in range(len(columns)):
            edge = r in (0, last_row) or c in (0, last_column)
            device = places.get((r, c))
            if device is None:
                if edge:
                    complete = False
                    result.faults.append(
                        f"no dummy at ({xs[c]}, {ys[r]}) um on the edge of the array, "
                        f"its perimeter is open there")
                else:
                    result.faults.append(f"no unit at ({xs[c]}, {ys[r]}) um inside the array")
                continue
            if not edge or is_dummy(device):
                continue
            complete = False
            if id(device) not in loose_dummies:
                result.faults.append(
                    f"no dummy at {where(device, dbu)} on the edge of the array, the unit there "
                    f"{active_on(device)}")
    return complete


# Units, dummies included, share one size, taken from the gate of a MOS unit,
# the emitter window and outline of an npn13G2 and the body of an rppd.
def check_sizes(devices, dbu, result):
    for kind in sorted({d.kind for d in devices}):
        same = [d for d in devices if d.kind == kind]
        for position in range(len(same[0].measures)):
            keys = Counter(d.measures[position].key for d in same)
            if len(keys) < 2:
                continue
            common_key, _ = keys.most_common(1)[0]
            common = next(d.measures[position] for d in same if d.measures[position].key == common_key)
            for device in same:
                own = device.measures[position]
                if own.key == common_key:
                    continue
                if own.text == common.text:
                    differs = f"{own.what} {own.text} in another shape or orientation than the other units"
                else:
                    differs = f"{own.what} {own.text}, the other units {common.text}"
                result.faults.append(
                    f"{kind} at {where(device, dbu)} has {differs}, "
                    f"a matched structure takes one unit size")


def median(values):
    values = sorted(values)
    middle = len(values) // 2
    if len(values) % 2:
        return values[middle]
    return (values[middle - 1] + values[middle]) / 2


# Pitch and origin are medians over every device, dummies included, so that a
# displaced dummy, device or whole group is a minority that moves neither and
# is charged with its own offset. Over the active devices alone, two groups
# moved by different amounts would carry the median with them.
def fit_axis(devices, name):
    runs = rows_of(devices) if name == "x" else columns_of(devices)
    lines = columns_of(devices) if name == "x" else rows_of(devices)
    index = {id(d): k for k, line in enumerate(lines) for d in line}
    steps = [getattr(b, name) - getattr(a, name) for run in runs for a, b in zip(run, run[1:])]
    pitch = median(steps) if steps else Fraction(0)
    origin = median(getattr(d, name) - index[id(d)] * pitch for d in devices)
    return Axis(name, runs, index, pitch, origin)


def fit_lattice(devices):
    return [fit_axis(devices, "x"), fit_axis(devices, "y")]


def run_of(axis, device):
    for run in axis.runs:
        for k, other in enumerate(run):
            if other is device:
                return run, k
    raise ValueError("device on no line of the lattice")


def place_name(device, lattice, array, dbu):
    across, up = lattice
    if not array:
        row, k = run_of(across, device)
        side = "left" if k < len(row) / 2 else "right"
        return f"at the {side} end of the row at y = {um(up.place(device), dbu)} um"
    column, row = across.index[id(device)], up.index[id(device)]
    last_column = max(across.index.values())
    last_row = max(up.index.values())
    vertical = {0: "lower", last_row: "upper"}.get(row)
    horizontal = {0: "left", last_column: "right"}.get(column)
    if vertical and horizontal:
        return f"in the {vertical} {horizontal} corner of the array"
    if vertical:
        return f"on the {'bottom' if row == 0 else 'top'} edge of the array"
    if horizontal:
        return f"on the {horizontal} edge of the array"
    return "inside the array"


# The generators draw every dummy exactly on the pitch, so a dummy may stand
# one grid step off its place, the same as a group's centroid.
def check_dummy_places(devices, lattice, dbu, result):
    scale = nm_per_unit(dbu)
    array = len(lattice[0].runs) > 2
    for device in devices:
        if not is_dummy(device):
            continue
        for axis in lattice:
            offset_nm = abs(getattr(device, axis.name) - axis.place(device)) * scale
            if offset_nm <= DUMMY_LIMIT_NM:
                continue
            place = place_name(device, lattice, array, dbu)
            run, k = run_of(axis, device)
            step = None
            if len(run) > 1:
                neighbour = run[k - 1] if k > 0 else run[k + 1]
                step = abs(getattr(device, axis.name) - getattr(neighbour, axis.name))
            if step is None or abs(step - axis.pitch) * scale <= DUMMY_LIMIT_NM:
                result.faults.append(
                    f"dummy at {where(device, dbu)} {place} stands {nm(offset_nm)} nm off its place "
                    f"in {axis.name}, limit {DUMMY_LIMIT_NM} nm")
                continue
            result.faults.append(
                f"dummy at {where(device, dbu)} {place} stands {um(step, dbu)} um from its "
                f"neighbour in {axis.name}, the pitch there is {um(axis.pitch, dbu)} um, which "
                f"leaves it {nm(offset_nm)} nm off its place, limit {DUMMY_LIMIT_NM} nm")


def check_centroids(devices, lattice, dbu, result, row=None):
    active = [d for d in devices if not is_dummy(d)]
    found = {}
    for device in active:
        key = (device.kind, device.nets[device.matched])
        if key not in found:
            found[key] = Group(device.matched, device.names[device.matched], [])
        found[key].devices.append(device)
    groups = list(found.values())
    if len(groups) < 2:
        names = "; ".join(f"{g.terminal} net {g.net}" for g in groups) or "none"
        if row is None:
            result.faults.append(
                f"only {len(groups)} matched group ({names}), a matched structure needs at least two")
        else:
            result.faults.append(
                f"the row at y = {row} um has only {len(groups)} matched group ({names}), "
                f"a mirror row needs at least two")
        if not groups:
            return groups

    # The common centroid is the middle of the lattice places that the active
    # devices hold. The centre of the dummy frame would follow a displaced
    # dummy and blame the groups for it.
    center = []
    for axis in lattice:
        indices = [axis.index[id(d)] for d in active]
        center.append(axis.origin + Fraction(min(indices) + max(indices), 2) * axis.pitch)
    center_x, center_y = center

    scale = nm_per_unit(dbu)
    for group in groups:
        count = len(group.devices)
        group.x = sum(d.x for d in group.devices) / count
        group.y = sum(d.y for d in group.devices) / count
        group.dx_nm = (group.x - center_x) * scale
        group.dy_nm = (group.y - center_y) * scale
        if group.offset_nm > CENTROID_LIMIT_NM:
            devices = f"{count} device{'s' if count > 1 else ''}"
            result.faults.append(
                f"group on {group.terminal} net {group.net} ({devices}): centroid "
                f"{nm(group.offset_nm)} nm off the common centroid "
                f"(x {nm(group.dx_nm, True)} nm, y {nm(group.dy_nm, True)} nm), "
                f"limit {CENTROID_LIMIT_NM} nm")
    return groups


# The two halves of a pair carry the same current, so its groups take equal
# counts. An array's groups are weighted and a mirror's follow its netlist.
def check_pair_counts(groups, result):
    if len({len(g.devices) for g in groups}) < 2:
        return
    counts = ", ".join(f"{g.terminal} net {g.net} {len(g.devices)}"
                       for g in sorted(groups, key=lambda g: g.net))
    result.faults.append(f"the groups hold unequal numbers of devices ({counts}), "
                         f"a pair takes groups of equal size")


# A MOS device's source is the side nearer its tie net through the channels
# of the cell, so a cascode has its source on the node it shares with the
# mirror device below it. Both sides on the tie net make a dummy, or a device
# with its drain shorted to the tie net, which the dummy check reports.
def settle(devices, result):
    stacks = {}
    for device in devices:
        if "source" in device.terminals:
            stacks.setdefault(device.tie, []).append(device)
    for tie, members in stacks.items():
        links = {}
        for device in members:
            sides = [device.nets[label] for label in device.nets if label not in device.terminals]
            if len(sides) == 2:
                links.setdefault(sides[0], set()).add(sides[1])
                links.setdefault(sides[1], set()).add(sides[0])

        # channels from the tie net
        depth = {tie: 0}
        frontier = [tie]
        while frontier:
            reached = []
            for net in frontier:
                for other in links.get(net, ()):
                    if other not in depth:
                        depth[other] = depth[net] + 1
                        reached.append(other)
            frontier = reached

        for device in members:
            fault = resolve(device, depth)
            if fault:
                result.faults.append(fault)


def resolve(device, depth):
    sides = [label for label in device.nets if label not in device.terminals]
    if len(sides) != 2:
        return None
    first, second = sides
    near = [depth.get(device.nets[label], math.inf) for label in sides]
    named = f"{device.names[first]} and {device.names[second]}"
    if near == [math.inf, math.inf]:
        return (f"{device.kind} at {where(device, device.dbu)} has neither source/drain on "
                f"{device.tie_name} ({named}) nor a channel path to it, its drain cannot be resolved")
    if near[0] == near[1] and near[0] != 0:
        steps = f"{near[0]} channel{'s' if near[0] > 1 else ''}"
        return (f"{device.kind} at {where(device, device.dbu)} has both source/drain ({named}) "
                f"{steps} from {device.tie_name}, its drain cannot be resolved")
    drain, source = (first, second) if near[0] > near[1] else (second, first)
    for terminal, label in (("drain", drain), ("source", source)):
        device.nets[terminal] = device.nets.pop(label)
        device.names[terminal] = device.names.pop(label)
    return None


@dataclass
class NetlistDevice:
    name: str
    model: str
    nets: dict
    width_nm: Fraction
    length_nm: Fraction


@dataclass
class Netlist:
    name: str
    devices: list


LENGTH = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?u", re.IGNORECASE)


# A mirror's netlist lists one line per finger, drain, gate, source and bulk,
# the model and then w and l in um. A line the check cannot read fails it,
# since the counts and sizes would then come from a guess.
def read_netlist(gds, cell):
    path = Path(gds).with_suffix(".spice")
    if not path.is_file():
        return None, f"no netlist {path.name} beside the GDS, the group counts cannot be checked"
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        return None, f"the netlist {path.name} cannot be read ({type(error).__name__})"

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    def garbled(number, reason):
        return None, f"the netlist {path.name} is garbled at line {number}: {reason}"

    models = {kind.name for kind in KINDS if "source" in kind.terminals}
    inside = None
    found = ended = False
    devices = []
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                return garbled(number, f".subckt inside subcircuit {inside}")
            if len(words) < 2:
                return garbled(number, ".subckt without a name")
            inside = words[1]
            found = found or inside == cell
        elif head == ".ends":
            if inside is None:
                return garbled(number, ".ends outside any subcircuit")
            ended = ended or inside == cell
            inside = None
        elif inside == cell:
            if head[0] not in "xm":
                return garbled(number, f"'{words[0]}' is not a device line")
            if len(words) < 6:
                return garbled(number, f"{words[0]} takes four nets and a model, it has "
                                       f"{len(words) - 1} fields")
            if words[5] not in models:
                return garbled(number, f"{words[0]} has '{words[5]}' where a MOS model is expected")
            parameters = {}
            for word in words[6:]:
                if "=" not in word:
                    return garbled(number, f"{words[0]} has '{word}' where a parameter is expected")
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
            sizes = []
            for key in ("w", "l"):
                if key not in parameters:
                    return garbled(number, f"{words[0]} has no {key}")
                if not LENGTH.fullmatch(parameters[key]):
                    return garbled(number, f"{words[0]} has {key}={parameters[key]} where a length "
                                           f"in um with the suffix u is expected")
                sizes.append(Fraction(parameters[key][:-1]) * 1000)
            for key in ("ng", "m"):
                if parameters.get(key, "1") != "1":
                    return garbled(number, f"{words[0]} has {key}={parameters[key]}, the check "
                                           f"takes one finger a line")
            devices.append(NetlistDevice(words[0], words[5],
                                         dict(zip(("drain", "gate", "source"), words[1:4])), *sizes))
    if not found:
        return None, f"the netlist {path.name} holds no subcircuit {cell}"
    if not ended:
        return None, f"the netlist {path.name} ends inside subcircuit {cell}, it is cut short"
    if not devices:
        return None, f"the netlist {path.name} lists no devices in {cell}"
    return Netlist(path.name, devices), None


# A net with no label is known by the labelled nets that its devices join it
# to, such as the node under a cascode whose drain is OUT1. The terminals in
# left_out take no part.
def signatures(devices, label_of, left_out=()):
    found = {}
    for kind, nets in devices:
        nets = {terminal: net for terminal, net in nets.items() if terminal not in left_out}
        for terminal, net in nets.items():
            if label_of(net) is not None:
                continue
            links = found.setdefault(net, set())
            for other, joined in nets.items():
                if other != terminal and label_of(joined) is not None:
                    links.add((kind, terminal, other, label_of(joined)))
    return {net: frozenset(links) for net, links in found.items()}


# A drain net that matches no net of the netlist is tried again without the
# gates, so that devices with their gates on the wrong net still get their
# drain net named and the gate check reports them.
def check_counts(devices, netlist, labels, result):
    layout = [(d.kind, {t: d.nets[t] for t in d.terminals}) for d in devices]
    listed = [(d.model, d.nets) for d in netlist.devices]
    named = set(labels.values())

    def label_of(net):
        return net if net in named else None

    in_layout = signatures(layout, labels.get)
    in_netlist = signatures(listed, label_of)
    loose_layout = signatures(layout, labels.get, ("gate",))
    loose_netlist = signatures(listed, label_of, ("gate",))

    # unlabelled drain nets
    names = dict(labels)
    claims = {}
    for device in devices:
        net = device.nets[device.matched]
        if net in names or net in claims:
            continue
        matches = sorted(n for n, links in in_netlist.items() if links == in_layout[net])
        loose = sorted(n for n, links in loose_netlist.items() if links == loose_layout.get(net))
        if not matches and len(loose) == 1:
            matches = loose
        if len(matches) != 1:
            some = f"{len(matches)} nets of the netlist do ({', '.join(matches)})" if matches else \
                "no net of the netlist does"
            result.faults.append(
                f"{device.names[device.matched]} carries drains and joins its devices to the "
                f"labelled nets as {some}, its count cannot be checked")
            claims[net] = None
            continue
        claims[net] = matches[0]
    owners = {}
    for net, name in claims.items():
        if name:
            owners.setdefault(name, []).append(net)
    for name, nets in sorted(owners.items()):
        if len(nets) > 1:
            result.faults.append(f"{len(nets)} unlabelled drain nets of the layout match {name} of "
                                 f"the netlist, their counts cannot be checked")
        else:
            names[nets[0]] = name

    # unlabelled gate nets
    taken = set(names.values())
    for device in devices:
        net = device.nets.get("gate")
        if net is None or net in names:
            continue
        matches = [n for n, links in in_netlist.items() if links == in_layout[net] and n not in taken]
        if len(matches) == 1:
            names[net] = matches[0]
            taken.add(matches[0])
    for device in devices:
        for terminal, net in device.nets.items():
            if net in names:
                device.names[terminal] = names[net]

    # counts
    have = Counter((d.kind, names[d.nets[d.matched]]) for d in devices if d.nets[d.matched] in names)
    want = Counter((d.model, d.nets["drain"]) for d in netlist.devices)
    for kind, net in sorted(set(have) | set(want)):
        if have[(kind, net)] != want[(kind, net)]:
            result.faults.append(
                f"drain net {net}: {have[(kind, net)]} {kind} in the layout, "
                f"{want[(kind, net)]} in the netlist {netlist.name}")
    return names


def size_text(width_nm, length_nm):
    return f"W {um(width_nm, 0.001)} um and L {um(length_nm, 0.001)} um"


def listed_fault(found, one, many):
    kind = found[0].kind
    drains = sorted({d.names["drain"] for d in found})
    drains = ", ".join(drains[:-1]) + " and " + drains[-1] if len(drains) > 1 else drains[0]
    if len(found) == 1:
        return f"the {kind} at {where(found[0], found[0].dbu)} with its drain on {drains} {one}"
    return f"{len(found)} {kind} with drains on {drains} {many}"


# Each device is compared with the netlist's lines for its kind and drain net
# on its gate net and its drawn W and L. Devices wrong in the same way make one
# fault, so that a row on the wrong gate net or drawn too long shows once. A
# dummy tied off in part is left to the dummy check.
def check_listed(devices, netlist, names, dbu, result):
    scale = nm_per_unit(dbu)
    lines = {}
    for listed in netlist.devices:
        lines.setdefault((listed.model, listed.nets["drain"]), []).append(listed)
    gates, sizes = {}, {}
    for device in devices:
        listed = lines.get((device.kind, names.get(device.nets["drain"])))
        if listed is None or "gate" not in device.terminals:
            continue
        if device.nets["drain"] == device.tie and not is_dummy(device):
            continue
        wanted = tuple(sorted({d.nets["gate"] for d in listed}))
        gate = names.get(device.nets["gate"], device.names["gate"])
        if gate not in wanted:
            gates.setdefault((device.kind, gate, wanted), []).append(device)
        width, length = (value * scale for value in device.measures[0].size)
        options = tuple(sorted({(d.width_nm, d.length_nm) for d in listed}))
        if not any(abs(width - w) <= SIZE_LIMIT_NM and abs(length - l) <= SIZE_LIMIT_NM
                   for w, l in options):
            sizes.setdefault((device.kind, width, length, options), []).append(device)

    spice = f"the netlist {netlist.name}"
    for (kind, gate, wanted), found in sorted(gates.items(), key=str):
        wanted = " or ".join(wanted)
        result.faults.append(listed_fault(found, f"has its gate on {gate}, {spice} puts it on {wanted}",
                                          f"have their gates on {gate}, {spice} puts them on {wanted}"))
    for (kind, width, length, options), found in sorted(sizes.items(), key=str):
        listed = " or ".join(size_text(w, l) for w, l in options)
        listed = f"{spice} gives {listed}, limit {SIZE_LIMIT_NM} nm"
        drawn = size_text(width, length)
        result.faults.append(listed_fault(found, f"is drawn {drawn}, {listed}",
                                          f"are drawn {drawn}, {listed}"))


# Each row of a mirror holds devices of one kind and size and is matched on
# its own, with dummies at both ends and its groups on one centroid. The
# counts come first, since they also name the unlabelled nets after the
# netlist that the gates and sizes are then compared with.
def check_mirror(devices, netlist, extraction, result):
    dbu = extraction.dbu
    if netlist is not None:
        names = check_counts(devices, netlist, extraction.labels, result)
        check_listed(devices, netlist, names, dbu, result)
    framed = []
    for row in rows_of(devices):
        height = um(mean(d.y for d in row), dbu)
        kinds = Counter(d.kind for d in row)
        if len(kinds) > 1:
            held = " and ".join(f"{count} {kind}" for kind, count in sorted(kinds.items()))
            result.faults.append(f"the row at y = {height} um holds {held}, a mirror row takes "
                                 f"one kind of device")
        check_sizes(row, dbu, result)
        if check_dummies(row, dbu, result):
            framed.append((height, row))
        else:
            result.faults.append(f"centroids of the row at y = {height} um not checked, its dummy "
                                 f"frame is not complete")
    for height, row in framed:
        lattice = fit_lattice(row)
        check_dummy_places(row, lattice, dbu, result)
        result.groups += check_centroids(row, lattice, dbu, result, height)
    result.dummies = sum(1 for d in devices if is_dummy(d))
    return len(rows_of(devices))


def check_cell(layout, cell, path, ring_only=False, mirror=False):
    result = CellResult(str(path), cell.name)
    netlist = None
    if mirror:
        netlist, fault = read_netlist(path, cell.name)
        if fault:
            result.faults.append(fault)
    cell.flatten(False)
    extraction = Extraction(layout, cell)
    devices = find_devices(extraction, result)
    result.devices = devices
    dbu = result.dbu = extraction.dbu

    if ring_only:
        if devices:
            result.faults.append(
                f"holds {len(devices)} devices, a ring-only check is for a cell with none")
        check_ring(extraction, [], result)
        result.summary = "guard ring closed, no devices"
        return result
    if not devices:
        result.faults.append("no devices found, a cell with no devices passes only with --ring-only")
        return result

    # rings and tie nets
    ring, ring_name = check_ring(extraction, devices, result)
    if ring is None:
        result.faults.append("dummies and centroids not checked without a guard ring")
        return result
    ties = {"guard": (ring, ring_name)}
    in_well = [d for d in devices if KIND[d.kind].tie == "well"]
    if in_well:
        ties["well"] = check_ring(extraction, in_well, result, "well")
        if ties["well"][0] is None:
            result.faults.append("dummies and centroids not checked without a well-tap ring")
            return result
    for device in devices:
        device.tie, device.tie_name = ties[KIND[device.kind].tie]
    settle(devices, result)
    if any(set(d.terminals) - d.nets.keys() for d in devices):
        result.faults.append("dummies and centroids not checked while a device net is unresolved")
        return result

    kinds = sorted({d.kind for d in devices})
    if mirror:
        rows = check_mirror(devices, netlist, extraction, result)
        worst = max((g.offset_nm for g in result.groups), default=Fraction(0))
        result.summary = (f"{len(devices)} {'/'.join(kinds)} in {rows} rows, {result.dummies} dummies, "
                          f"{len(result.groups)} groups, worst centroid offset {nm(worst)} nm")
        return result

    check_sizes(devices, dbu, result)
    if not check_dummies(devices, dbu, result):
        result.faults.append("centroids not checked, the dummy frame is not complete")
        return result
    lattice = fit_lattice(devices)
    check_dummy_places(devices, lattice, dbu, result)
    result.groups = check_centroids(devices, lattice, dbu, result)
    result.dummies = sum(1 for d in devices if is_dummy(d))
    if len(rows_of(devices)) <= 2:
        check_pair_counts(result.groups, result)

    worst = max((g.offset_nm for g in result.groups), default=Fraction(0))
    result.summary = (f"{len(devices)} {'/'.join(kinds)}, {result.dummies} dummies, "
                      f"{len(result.groups)} groups, worst centroid offset {nm(worst)} nm")
    return result


def check_file(path, cells=None, ring_only=False, mirror=False):
    path = Path(path)
    if not path.is_file():
        return [CellResult(str(path), faults=["no such GDS file"])]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        return [CellResult(str(path), faults=[f"cannot read the GDS: {reason}"])]

    if cells:
        chosen = []
        results = []
        for name in cells:
            cell = layout.cell(name)
            if cell is None:
                results.append(CellResult(str(path), name, faults=[f"no cell {name} in the GDS"]))
            else:
                chosen.append(cell)
    else:
        chosen = list(layout.top_cells())
        results = []
        if not chosen:
            return [CellResult(str(path), faults=["the GDS holds no cell"])]

    for cell in chosen:
        try:
            results.append(check_cell(layout, cell, path, ring_only, mirror))
        except Exception as error:
            results.append(CellResult(str(path), cell.name,
                                      faults=[f"the check stopped: {type(error).__name__}: {error}"]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check guard ring, dummies and centroid symmetry of matched cells.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--cell", action="append",
                        help="cell to check (repeatable); default is every top cell")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--ring-only", action="store_true",
                      help="check only a closed guard ring, in a cell that holds no devices")
    mode.add_argument("--mirror", action="store_true",
                      help="check each row on its own and the group counts against the netlist "
                           "beside the GDS (same stem, .spice)")
    args = parser.parse_args(argv)

    passed = True
    for path in args.gds:
        for result in check_file(path, args.cell, args.ring_only, args.mirror):
            passed = passed and result.passed
            for line in result.lines():
                print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
