import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from structure_checks import PYTHON, ROOT, TOOL, check, faults_with, generated, results, structure

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import garbled  # noqa: E402
import pair_variants as pairs  # noqa: E402
import rppd_variants as variants  # noqa: E402


SMALL = "rdp_rppd_pair_x2"
LARGE = "rdp_rppd_pair_x16"
LOAD = "rdp_dac_load"
RESISTORS = [SMALL, LARGE, LOAD]

# segment index in the row of rdp_rppd_pair_x2, D A B B A D, at a pitch of
# 3.2 um with the bodies centred at y = 0.93 um
OUTER = 1
INNER = 2
NAMES = {
    (OUTER, False): "A1",
    (INNER, False): "B1",
    (OUTER, True): "B1",
    (INNER, True): "A1",
}
ORDERS = pytest.mark.parametrize("swap", [False, True], ids=["ABBA", "BAAB"])
END = {"left": 0, "right": -1}


def derive(tmp_path, cell, *operations, swap=False, name=None):
    if swap:
        operations += (variants.swap_names(),)
    return variants.derive(generated(cell), tmp_path / f"{name or cell}.gds", *operations)


def faults(lines):
    return [line.split(": ", 1)[1] for line in lines if line.startswith("  ")]


# Segments and dummies as the netlist beside the GDS counts them.
def counts(cell):
    lines = [line.split() for line in generated(cell).with_suffix(".spice").read_text().splitlines()]
    segments = [words for words in lines if words and words[0].startswith("X")]
    dummies = sum(1 for words in segments if words[1:3] == ["VSS", "VSS"])
    return len(segments), dummies


# generated cells

@pytest.mark.parametrize("cell", RESISTORS)
def test_generated_pair_passes(cell):
    segments, dummies = counts(cell)
    code, lines = check(generated(cell))
    assert code == 0, lines
    assert len(lines) == 1
    assert lines[0].startswith(f"PASS {cell} ({generated(cell)}): {segments} rppd, {dummies} dummies, "
                               f"2 groups, worst centroid offset ")


def test_command_line_checks_every_file(tmp_path):
    paths = [str(generated(cell)) for cell in RESISTORS]
    run = subprocess.run([PYTHON, str(TOOL), *paths], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [line[:4] for line in run.stdout.splitlines()] == ["PASS"] * 3

    run = subprocess.run([PYTHON, str(TOOL), *paths, str(tmp_path / "absent.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    results = [line[:4] for line in run.stdout.splitlines() if not line.startswith("  ")]
    assert results == ["PASS", "PASS", "PASS", "FAIL"]


# EXTBlock

# The check must find the same with EXTBlock taken away or laid over the
# whole cell, on a clean cell and on one with a fault.
EXTBLOCK = {"stripped": variants.strip_extblock, "covered": variants.cover_extblock}


def same_lines(tmp_path, cell, operation, *changes):
    plain = derive(tmp_path, cell, *changes, name="plain")
    changed = derive(tmp_path, cell, *changes, operation(), name="changed")
    plain_code, plain_lines = check(plain)
    code, lines = check(changed)
    assert code == plain_code
    assert [line.replace(str(changed), str(plain)) for line in lines] == plain_lines
    return code, plain_lines


@pytest.mark.parametrize("extblock", EXTBLOCK)
@pytest.mark.parametrize("cell", RESISTORS)
def test_extblock_does_not_change_a_pass(tmp_path, cell, extblock):
    code, lines = same_lines(tmp_path, cell, EXTBLOCK[extblock])
    assert code == 0, lines


@pytest.mark.parametrize("extblock", EXTBLOCK)
def test_extblock_does_not_change_a_fault(tmp_path, extblock):
    code, lines = same_lines(tmp_path, SMALL, EXTBLOCK[extblock], variants.widen(OUTER, 10),
                             variants.untie(END["right"], "lower"))
    assert code == 1
    assert len(faults(lines)) == 3, lines


def extblock_shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*variants.EXTBLOCK)
    if index is None:
        return 0
    return sum(cell.shapes(index).size() for cell in layout.each_cell())


def test_stripped_extblock_is_gone(tmp_path):
    assert extblock_shapes(generated(SMALL)) > 0
    assert extblock_shapes(derive(tmp_path, SMALL, variants.strip_extblock())) == 0


# guard ring

SIDES = pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])


@SIDES
def test_one_grid_step_gap_in_ring_fails(tmp_path, side):
    layout = derive(tmp_path, SMALL, pairs.side_gap(side, 5))
    code, lines = check(layout)
    assert code == 1
    assert faults(lines) == ["no closed guard ring on Metal1 encloses all 6 devices",
                             "dummies and centroids not checked without a guard ring"]


@pytest.mark.parametrize("cell", [LARGE, LOAD])
def test_gap_in_ring_of_larger_pairs_fails(tmp_path, cell):
    segments, _ = counts(cell)
    layout = derive(tmp_path, cell, pairs.side_gap("top", 5))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, f"no closed guard ring on Metal1 encloses all {segments} devices")


def test_gap_in_ring_activ_fails(tmp_path):
    layout = derive(tmp_path, SMALL, pairs.side_gap("bottom", 500, pairs.ACTIV))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "the guard ring's Metal1 is closed but the p+ Activ under it is open")


# dummies

@ORDERS
@pytest.mark.parametrize("side", END)
def test_missing_dummy_fails(tmp_path, swap, side):
    layout = derive(tmp_path, SMALL, pairs.remove_device(END[side]), swap=swap)
    code, lines = check(layout)
    assert code == 1
    place = "3.2" if side == "left" else "12.8"
    assert faults(lines) == [
        f"no dummy at the {side} end of the row at y = 0.93 um, the end device at ({place}, 0.93) um "
        f"is active with its upper head on {NAMES[(OUTER, swap)]}",
        "centroids not checked, the dummy frame is not complete"]


@pytest.mark.parametrize("side", END)
def test_missing_dummy_of_dac_load_fails(tmp_path, side):
    layout = derive(tmp_path, LOAD, pairs.remove_device(END[side]))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "no dummy")
    assert len(found) == 1 and f"no dummy at the {side} end of the row at y = 9.03 um" in found[0]


# The large pair has four dummies at each end, so an end short of one still
# ends in a dummy.
@pytest.mark.parametrize("side,counts", [("left", (3, 4)), ("right", (4, 3))])
def test_unequal_dummies_at_the_ends_fail(tmp_path, side, counts):
    layout = derive(tmp_path, LARGE, pairs.remove_device(END[side]))
    code, lines = check(layout)
    assert code == 1
    assert faults(lines) == [f"the row at y = 25.43 um has {counts[0]} dummies at its left end and "
                             f"{counts[1]} at its right end, a row takes as many at both ends"]


OTHER = {"upper": "lower", "lower": "upper"}


@pytest.mark.parametrize("head", OTHER)
@pytest.mark.parametrize("side", END)
def test_dummy_with_floating_head_fails(tmp_path, side, head):
    layout = derive(tmp_path, SMALL, variants.untie(END[side], head))
    code, lines = check(layout)
    assert code == 1
    place = "0" if side == "left" else "16"
    found = faults(lines)
    assert len(found) == 2, lines
    assert found[0].startswith(f"rppd at ({place}, 0.93) um has its {OTHER[head]} head on VSS but its "
                               f"{head} head on the unnamed net at ")
    assert found[0].endswith("a dummy must be tied off whole")
    assert found[1] == "centroids not checked, the dummy frame is not complete"


# places

# A dummy off its place is charged to the dummy and never to a group.
DUMMY_FAULTS = {
    ("left", "x"): "dummy at (0.01, 0.93) um at the left end of the row at y = 0.93 um stands "
                   "3.19 um from its neighbour in x, the pitch there is 3.2 um, which leaves it "
                   "10 nm off its place, limit 5 nm",
    ("right", "x"): "dummy at (16.01, 0.93) um at the right end of the row at y = 0.93 um stands "
                    "3.21 um from its neighbour in x, the pitch there is 3.2 um, which leaves it "
                    "10 nm off its place, limit 5 nm",
    ("left", "y"): "dummy at (0, 0.94) um at the left end of the row at y = 0.93 um stands 10 nm "
                   "off its place in y, limit 5 nm",
    ("right", "y"): "dummy at (16, 0.94) um at the right end of the row at y = 0.93 um stands 10 nm "
                    "off its place in y, limit 5 nm",
}
DUMMY_MOVES = pytest.mark.parametrize("side,axis", DUMMY_FAULTS, ids=lambda value: value)
ALONG = {"x": (1, 0), "y": (0, 1)}


@ORDERS
@DUMMY_MOVES
def test_dummy_moved_ten_nm_fails(tmp_path, swap, side, axis):
    dx, dy = ALONG[axis]
    layout = derive(tmp_path, SMALL, pairs.move_device(END[side], 10 * dx, 10 * dy), swap=swap)
    code, lines = check(layout)
    assert code == 1
    assert faults(lines) == [DUMMY_FAULTS[(side, axis)]]


@DUMMY_MOVES
def test_dummy_moved_five_nm_passes(tmp_path, side, axis):
    dx, dy = ALONG[axis]
    layout = derive(tmp_path, SMALL, pairs.move_device(END[side], 5 * dx, 5 * dy))
    code, lines = check(layout)
    assert code == 0, lines
    assert lines[0].endswith("worst centroid offset 0 nm")


# One of the two segments of a group moved by twice the limit puts the
# group's centroid one grid step past the limit.
SHIFTS = {"x": (1, 0), "y": (0, -1)}


def shifted(tmp_path, index, axis, distance, swap):
    dx, dy = SHIFTS[axis]
    return derive(tmp_path, SMALL, pairs.move_device(index, dx * distance, dy * distance), swap=swap)


@ORDERS
@pytest.mark.parametrize("axis", SHIFTS)
@pytest.mark.parametrize("index", [OUTER, INNER], ids=["outer", "inner"])
def test_segment_moved_twenty_nm_fails(tmp_path, swap, axis, index):
    code, lines = check(shifted(tmp_path, index, axis, 20, swap))
    assert code == 1
    sign = "+" if sum(SHIFTS[axis]) > 0 else "-"
    offsets = {"x": f"x {sign}10 nm, y 0 nm", "y": f"x 0 nm, y {sign}10 nm"}[axis]
    assert faults(lines) == [f"group on upper head net {NAMES[(index, swap)]} (2 devices): centroid "
                             f"10 nm off the common centroid ({offsets}), limit 5 nm"]


@ORDERS
@pytest.mark.parametrize("axis", SHIFTS)
@pytest.mark.parametrize("index", [OUTER, INNER], ids=["outer", "inner"])
def test_segment_moved_ten_nm_passes(tmp_path, swap, axis, index):
    code, lines = check(shifted(tmp_path, index, axis, 10, swap))
    assert code == 0, lines
    assert lines[0].endswith("worst centroid offset 5 nm")


@pytest.mark.parametrize("distance,passes", [(40, False), (20, True)])
def test_segment_of_four_a_side_moved(tmp_path, distance, passes):
    layout = derive(tmp_path, LOAD, pairs.move_device(OUTER, 0, -distance))
    code, lines = check(layout)
    assert (code == 0) == passes, lines
    if not passes:
        assert faults_with(lines, "upper head net A1 (4 devices): centroid 10 nm off")


# sizes

SIZES = {"wider": (10, "W 2.01 um"), "narrower": (-10, "W 1.99 um")}


@pytest.mark.parametrize("index,place", [(OUTER, "3.2"), (INNER, "6.4"), (0, "0"), (-1, "16")],
                         ids=["outer", "inner", "left_dummy", "right_dummy"])
@pytest.mark.parametrize("change", SIZES)
def test_resized_segment_fails(tmp_path, index, place, change):
    grow, size = SIZES[change]
    layout = derive(tmp_path, SMALL, variants.widen(index, grow))
    code, lines = check(layout)
    assert code == 1
    assert faults(lines) == [f"rppd at ({place}, 0.93) um has a body of {size} and L 1 um, the other "
                             f"units W 2 um and L 1 um, a matched structure takes one unit size"]


@pytest.mark.parametrize("cell,index", [(LOAD, 3), (LARGE, 20)])
def test_wider_segment_of_larger_pairs_fails(tmp_path, cell, index):
    layout = derive(tmp_path, cell, variants.widen(index, 10))
    code, lines = check(layout)
    assert code == 1
    found = faults(lines)
    assert len(found) == 1 and "a matched structure takes one unit size" in found[0], lines


def test_segment_without_salblock_fails(tmp_path):
    layout = derive(tmp_path, SMALL, variants.remove_salblock(OUTER))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "PolyRes at (3.2, 0.93) um is no rppd body, it lacks pSD or SalBlock "
                              "or has nSD or nSD.block over it, the device cannot be recognised")


# group sizes

# A segment wired to the other side's buses leaves the groups at one and
# three, with either side the larger.
REGROUPED = {
    "a_to_b": ((OUTER, INNER), [
        "group on upper head net B1 (3 devices): centroid 1600 nm off the common centroid "
        "(x -1600 nm, y 0 nm), limit 5 nm",
        "group on upper head net A1 (1 device): centroid 4800 nm off the common centroid "
        "(x +4800 nm, y 0 nm), limit 5 nm",
        "the groups hold unequal numbers of devices (upper head net A1 1, upper head net B1 3), "
        "a pair takes groups of equal size"]),
    "b_to_a": ((INNER, OUTER), [
        "group on upper head net A1 (3 devices): centroid 533.3 nm off the common centroid "
        "(x -533.3 nm, y 0 nm), limit 5 nm",
        "group on upper head net B1 (1 device): centroid 1600 nm off the common centroid "
        "(x +1600 nm, y 0 nm), limit 5 nm",
        "the groups hold unequal numbers of devices (upper head net A1 3, upper head net B1 1), "
        "a pair takes groups of equal size"]),
}


@pytest.mark.parametrize("change", REGROUPED)
def test_segment_moved_to_other_group_fails(tmp_path, change):
    (index, donor), expected = REGROUPED[change]
    layout = derive(tmp_path, SMALL, variants.regroup(index, donor))
    code, lines = check(layout)
    assert code == 1
    assert faults(lines) == expected


@pytest.mark.parametrize("index,donor,held", [(OUTER, INNER, "A1 3, upper head net B1 5"),
                                                (INNER, OUTER, "A1 5, upper head net B1 3")],
                         ids=["a_to_b", "b_to_a"])
def test_segment_of_dac_load_moved_to_other_group_fails(tmp_path, index, donor, held):
    layout = derive(tmp_path, LOAD, variants.regroup(index, donor))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, f"the groups hold unequal numbers of devices (upper head net {held}), "
                              f"a pair takes groups of equal size")


# unreadable input

def test_missing_gds_fails(tmp_path):
    code, lines = check(tmp_path / "absent.gds")
    assert code == 1
    assert faults_with(lines, "no such GDS file")


def test_random_bytes_fail(tmp_path):
    code, lines = check(garbled.random_bytes(tmp_path / "random.gds"))
    assert code == 1
    assert faults_with(lines, "cannot read the GDS")


@pytest.mark.parametrize("cell", [SMALL, LOAD])
def test_truncated_gds_fails(tmp_path, cell):
    code, lines = check(garbled.truncated(generated(cell), tmp_path / "half.gds"))
    assert code == 1
    assert faults_with(lines, "cannot read the GDS")
