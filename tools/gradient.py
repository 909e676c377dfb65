#!/usr/bin/env python3
import argparse
import importlib.util
import math
import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

spec = importlib.util.spec_from_file_location("structure", Path(__file__).resolve().with_name("structure.py"))
structure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(structure)

UNIT = "sg13_lv_nmos"
GM_ID = 6.96
PEAK_MV = 1.0

GRADIENTS = {
    "x": lambda x, y: x,
    "y": lambda x, y: y,
    "bowl": lambda x, y: x * x + y * y,
}


class StudyError(Exception):
    pass


@dataclass
class Unit:
    group: str
    x: Fraction
    y: Fraction


@dataclass
class Dac:
    weights: dict
    unary: int
    segments: list
    bits: list

    @property
    def codes(self):
        return (len(self.segments) + 1) * self.unary

    def levels(self, currents):
        running = [Fraction(0)]
        for name in self.segments:
            running.append(running[-1] + currents[name])
        levels = []
        for code in range(self.codes):
            whole, rest = divmod(code, self.unary)
            level = running[whole]
            for bit, name in enumerate(self.bits):
                if rest >> bit & 1:
                    level += currents[name]
            levels.append(level)
        return levels


@dataclass
class Figures:
    currents: dict
    group_errors: dict
    levels: list
    inl: list
    dnl: list


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def listed(values):
    return ", ".join(str(value) for value in values) or "none"


# reading the layout

def read_units(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise StudyError(f"{path}: cannot read the GDS: {first_line(error)}")
    cells = list(layout.top_cells())
    if not cells:
        raise StudyError(f"{path}: the GDS holds no cell")
    if len(cells) > 1:
        names = ", ".join(cell.name for cell in cells)
        raise StudyError(f"{path}: the GDS holds {len(cells)} top cells ({names}), the study takes one array")
    cell = cells[0]
    try:
        return cell.name, units_of(layout, cell)
    except StudyError as error:
        raise StudyError(f"{cell.name} ({path}): {error}")


def refuse(result):
    if not result.faults:
        return
    more = len(result.faults) - 1
    if more:
        raise StudyError(f"{result.faults[0]} (and {more} more fault{'s' if more > 1 else ''})")
    raise StudyError(result.faults[0])


# Devices, guard ring and nets come from the structure check, so that both
# tools group the units alike. Its dummy and centroid checks are left out: a
# placement with its centroids off is still a placement to study.
def units_of(layout, cell):
    result = structure.CellResult("", cell.name)
    cell.flatten(False)
    extraction = structure.Extraction(layout, cell)
    devices = structure.find_devices(extraction, result)
    refuse(result)
    if not devices:
        raise StudyError("no devices found")
    kinds = sorted({device.kind for device in devices} - {UNIT})
    if kinds:
        raise StudyError(f"holds {', '.join(kinds)} devices, the study takes an array of {UNIT} units")

    ring, ring_name = structure.check_ring(extraction, devices, result)
    refuse(result)
    for device in devices:
        fault = structure.KIND[device.kind].settle(device, ring, ring_name)
        if fault:
            result.faults.append(fault)
    refuse(result)
    if any(set(device.terminals) - device.nets.keys() for device in devices):
        raise StudyError("a device net is unresolved")
    structure.check_sizes(devices, extraction.dbu, result)
    refuse(result)

    active = [device for device in devices if not structure.is_dummy(device, ring)]
    if not active:
        raise StudyError(f"all {len(devices)} devices are dummies, there is no unit to study")
    for device in active:
        if device.nets["drain"] == ring:
            loose = next(name for name in device.terminals if device.nets[name] != ring)
            raise StudyError(
                f"{UNIT} at {structure.where(device, device.dbu)} has its drain on {ring_name} but its "
                f"{loose} on {device.names[loose]}, it is neither a unit nor a dummy")
    nets = {}
    for device in active:
        nets.setdefault(device.names["drain"], set()).add(device.nets["drain"])
    for name, found in nets.items():
        if len(found) > 1:
            raise StudyError(f"{len(found)} separate drain nets are named {name}, "
                             f"their units cannot be grouped")

    # common centre
    lattice = structure.fit_lattice(devices)
    center = []
    for axis in lattice:
        indices = [axis.index[id(device)] for device in active]
        center.append(axis.origin + Fraction(min(indices) + max(indices), 2) * axis.pitch)
    center_x, center_y = center
    return [Unit(device.names["drain"], device.x - center_x, device.y - center_y) for device in active]


# the converter

def dac_of(weights):
    unary = max(weights.values())
    segments = [name for name, weight in weights.items() if weight == unary]
    bits = sorted((name for name, weight in weights.items() if weight != unary), key=weights.get)
    if unary & (unary - 1):
        raise StudyError(f"the segments weigh {unary} units, not a power of two, so binary groups "
                         f"cannot make up the steps between them")
    expected = [1 << bit for bit in range(unary.bit_length() - 1)]
    found = [weights[name] for name in bits]
    if found != expected:
        raise StudyError(f"the group weights do not form a segmented DAC: {len(segments)} segment"
                         f"{'s' if len(segments) > 1 else ''} of {unary} need binary groups of "
                         f"{listed(expected)}, the cell has {listed(found)}")
    return Dac(dict(weights), unary, segments, bits)


def read_order(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such order file")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot read the order file: {first_line(error)}")


def switching_order(text, path, dac):
    order = []
    first = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) > 1:
            raise StudyError(f"{where}: {line.strip()!r} is not one group name")
        name = words[0]
        if name not in dac.weights:
            raise StudyError(f"{where}: no group {name!r} in the cell")
        if name not in dac.segments:
            raise StudyError(f"{where}: {name} is a binary group of {dac.weights[name]}, the order lists "
                             f"only the segments of {dac.unary}")
        if name in first:
            raise StudyError(f"{where}: segment {name} is named again, first on line {first[name]}")
        first[name] = number
        order.append(name)
    if not order:
        raise StudyError(f"{path}: the order file names no segment")
    missing = sorted(name for name in dac.segments if name not in first)
    if missing:
        raise StudyError(f"{path}: segment{'s' if len(missing) > 1 else ''} {listed(missing)} "
                         f"missing from the order file")
    return order


# the study

def study(units, dac, gradient, gm_id=GM_ID, peak_mv=PEAK_MV):
    shape = GRADIENTS[gradient]
    values = [shape(unit.x, unit.y) for unit in units]
    largest = max(abs(value) for value in values)
    if largest == 0:
        raise StudyError(f"the {gradient} gradient is flat over the active units")
    slope = Fraction(gm_id) * Fraction(peak_mv) / 1000 / largest

    currents = dict.fromkeys(dac.weights, Fraction(0))
    for unit, value in zip(units, values):
        currents[unit.group] += 1 - slope * value
    share = sum(currents.values()) / len(units)
    errors = {name: (current / dac.weights[name] / share - 1) * 100 for name, current in currents.items()}

    levels = dac.levels(currents)
    last = len(levels) - 1
    lsb = (levels[last] - levels[0]) / last
    inl = [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]
    dnl = [(levels[code] - levels[code - 1]) / lsb - 1 for code in range(1, last + 1)]
    return Figures(currents, errors, levels, inl, dnl)


def number(value):
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


def report(cell, results):
    lines = [f"cell = {cell}"]
    for gradient, figures in results.items():
        for name, values in (("group_error_pct", figures.group_errors.values()),
                             ("inl_lsb", figures.inl), ("dnl_lsb", figures.dnl)):
            lines.append(f"{gradient}.{name} = {number(min(values))}")
            lines.append(f"{gradient}.{name} = {number(max(values))}")
    return lines


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise StudyError(message)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive finite number")
    return value


def run(argv):
    parser = Parser(description="Print the INL and DNL of a unit array DAC under threshold gradients.")
    parser.add_argument("gds", help="GDS of the unit array")
    parser.add_argument("--order", required=True, help="segment names in switching order, one a line")
    parser.add_argument("--gm-id", type=positive, default=GM_ID,
                        help=f"gm/Id of a unit in /V (default {GM_ID})")
    parser.add_argument("--peak-mv", type=positive, default=PEAK_MV,
                        help=f"largest threshold shift over the active units in mV (default {PEAK_MV})")
    args = parser.parse_args(argv)

    shift = args.gm_id * args.peak_mv / 1000
    if shift >= 1:
        raise StudyError(f"--gm-id {args.gm_id:g} /V times --peak-mv {args.peak_mv:g} mV is {shift:.4g} "
                         f"of a unit's current, which would fall to zero or below")

    text = read_order(args.order)
    cell, units = read_units(args.gds)
    try:
        dac = dac_of(Counter(unit.group for unit in units))
    except StudyError as error:
        raise StudyError(f"{cell} ({args.gds}): {error}")
    dac.segments = switching_order(text, args.order, dac)
    results = {gradient: study(units, dac, gradient, args.gm_id, args.peak_mv) for gradient in GRADIENTS}
    return report(cell, results)


def main(argv=None):
    try:
        lines = run(argv)
    except StudyError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"gradient: the study stopped: {type(error).__name__}: {first_line(error)}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
