import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from structure_checks import PYTHON, ROOT, TOOL, check, faults_with, generated, results, structure

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import garbled  # noqa: E402
import npn_grid  # noqa: E402
import pair_variants as variants  # noqa: E402


PAIRS = ["rdp_npn_pair_x2", "rdp_npn_pair_x4", "rdp_npn_pair_x8"]
RINGS = ["rdp_guard_ring_w10h6", "rdp_guard_ring_w40h20"]

# device index in the row of rdp_npn_pair_x2, D A B B A D
OUTER = 1
INNER = 2
NAMES = {
    (OUTER, False): "CA",
    (INNER, False): "CB",
    (OUTER, True): "CB",
    (INNER, True): "CA",
}
ORDERS = pytest.mark.parametrize("swap", [False, True], ids=["ABBA", "BAAB"])


def derive(tmp_path, cell, *operations, swap=False):
    if swap:
        operations += (variants.swap_names(),)
    return variants.derive(generated(cell), tmp_path / f"{cell}.gds", *operations)


# generated cells

@pytest.mark.parametrize("cell", PAIRS)
def test_generated_pair_passes(cell):
    code, lines = check(generated(cell))
    assert code == 0, lines
    assert len(lines) == 1
    assert lines[0].startswith(f"PASS {cell} ")
    assert "2 dummies, 2 groups, worst centroid offset 0 nm" in lines[0]


def test_command_line_checks_every_file(tmp_path):
    paths = [str(generated(cell)) for cell in PAIRS]
    run = subprocess.run([PYTHON, str(TOOL), *paths], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(results(run.stdout.splitlines())) == 3

    run = subprocess.run([PYTHON, str(TOOL), *paths, str(tmp_path / "absent.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    lines = results(run.stdout.splitlines())
    assert [line[:4] for line in lines] == ["PASS", "PASS", "PASS", "FAIL"]


# guard ring

@ORDERS
def test_one_grid_step_gap_in_ring_metal1_fails(tmp_path, swap):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.ring_gap(5), swap=swap)
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "guard ring"), lines


def test_gap_in_ring_activ_fails(tmp_path):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.ring_gap(5, variants.ACTIV))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "guard ring's Metal1 is closed but the p+ Activ under it is open")


def test_ring_without_contacts_fails(tmp_path):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.remove_ring_contacts())
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "the guard ring has no contacts between its p+ Activ and its Metal1")


def test_deleted_ring_fails(tmp_path):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.remove_ring())
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "guard ring"), lines


# A pair has no tap rails, so a side that is missing or cut leaves no loop
# around the devices.
OPEN = "no closed guard ring on Metal1 encloses all 10 devices"
SIDE_FAULTS = {
    "removed": (lambda side: variants.remove_side(side), OPEN),
    "gap": (lambda side: variants.side_gap(side, 500), OPEN),
    "one_step": (lambda side: variants.side_gap(side, 5), OPEN),
    "activ_gap": (lambda side: variants.side_gap(side, 500, variants.ACTIV),
                  "the guard ring's Metal1 is closed but the p+ Activ under it is open"),
}
SIDES = pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])


@SIDES
@pytest.mark.parametrize("fault", SIDE_FAULTS)
def test_side_of_pair_ring_fails(tmp_path, side, fault):
    operation, text = SIDE_FAULTS[fault]
    layout = derive(tmp_path, "rdp_npn_pair_x4", operation(side))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, text), lines


@SIDES
def test_narrowed_side_of_pair_ring_passes(tmp_path, side):
    layout = derive(tmp_path, "rdp_npn_pair_x4", variants.narrow_side(side, 200))
    code, lines = check(layout)
    assert code == 0, lines
    assert lines == [f"PASS rdp_npn_pair_x4 ({layout}): 10 npn13G2, 2 dummies, 2 groups, "
                     "worst centroid offset 0 nm"]


@pytest.mark.parametrize("cell", RINGS)
def test_ring_cell_passes_ring_only(cell):
    code, lines = check("--ring-only", generated(cell))
    assert code == 0, lines
    assert lines == [f"PASS {cell} ({generated(cell)}): guard ring closed, no devices"]


def test_ring_cell_with_gap_fails_ring_only(tmp_path):
    layout = derive(tmp_path, "rdp_guard_ring_w10h6", variants.ring_gap(5))
    code, lines = check("--ring-only", layout)
    assert code == 1
    assert faults_with(lines, "guard ring"), lines


def test_pair_fails_ring_only():
    code, lines = check("--ring-only", generated("rdp_npn_pair_x2"))
    assert code == 1
    assert faults_with(lines, "holds 6 devices")


# dummies

@ORDERS
@pytest.mark.parametrize("side,index,end", [("left", 0, OUTER), ("right", -1, 4)])
def test_missing_dummy_fails(tmp_path, swap, side, index, end):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.remove_device(index), swap=swap)
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "no dummy")
    assert len(found) == 1, lines
    assert f"the {side} end of the row" in found[0]
    assert f"collector on {NAMES[(OUTER, swap)]}" in found[0]


def test_generated_large_pair_passes():
    code, lines = check(generated("rdp_npn_pair_x16"))
    assert code == 0, lines
    assert lines[0].endswith("40 npn13G2, 8 dummies, 2 groups, worst centroid offset 0 nm")


# The large pair has four dummies at each end, so an end short of one still
# ends in a dummy.
@pytest.mark.parametrize("side,index,counts", [("left", 0, (3, 4)), ("right", -1, (4, 3))])
def test_unequal_dummies_at_the_ends_fail(tmp_path, side, index, counts):
    layout = derive(tmp_path, "rdp_npn_pair_x16", variants.remove_device(index))
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  rdp_npn_pair_x16: the row at y = 0 um has {counts[0]} dummies at its left "
                         f"end and {counts[1]} at its right end, a row takes as many at both ends"]


def test_dummy_with_loose_emitter_fails(tmp_path):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.untie_dummy_emitter("left"))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "a dummy must be tied off whole")
    assert len(found) == 1 and "at (0, 0) um" in found[0] and "its emitter on" in found[0]


# A dummy off its place is charged to the dummy and never to a group.
DUMMY_FAULTS = {
    ("left", "x"): "dummy at (0.02, 0) um at the left end of the row at y = 0 um stands 5.78 um "
                   "from its neighbour in x, the pitch there is 5.8 um, which leaves it 20 nm off "
                   "its place, limit 5 nm",
    ("right", "x"): "dummy at (52.22, 0) um at the right end of the row at y = 0 um stands 5.82 um "
                    "from its neighbour in x, the pitch there is 5.8 um, which leaves it 20 nm off "
                    "its place, limit 5 nm",
    ("left", "y"): "dummy at (0, 0.02) um at the left end of the row at y = 0 um stands 20 nm off "
                   "its place in y, limit 5 nm",
    ("right", "y"): "dummy at (52.2, 0.02) um at the right end of the row at y = 0 um stands 20 nm "
                    "off its place in y, limit 5 nm",
}
DUMMY_MOVES = pytest.mark.parametrize("side,axis", DUMMY_FAULTS, ids=lambda value: value)
END = {"left": 0, "right": -1}
ALONG = {"x": (1, 0), "y": (0, 1)}


@ORDERS
@DUMMY_MOVES
def test_dummy_twenty_nm_off_fails(tmp_path, swap, side, axis):
    dx, dy = ALONG[axis]
    layout = derive(tmp_path, "rdp_npn_pair_x4", variants.move_device(END[side], 20 * dx, 20 * dy),
                    swap=swap)
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  rdp_npn_pair_x4: {DUMMY_FAULTS[(side, axis)]}"]


@DUMMY_MOVES
def test_dummy_five_nm_off_passes(tmp_path, side, axis):
    dx, dy = ALONG[axis]
    layout = derive(tmp_path, "rdp_npn_pair_x4", variants.move_device(END[side], 5 * dx, 5 * dy))
    code, lines = check(layout)
    assert code == 0, lines
    assert lines[0].endswith("worst centroid offset 0 nm")


# sizes

EMITTERS = {"wider": (90, 900, "0.09 x 0.9"), "shorter": (70, 450, "0.07 x 0.45")}


@pytest.mark.parametrize("cell,index,place", [
    ("rdp_npn_pair_x2", OUTER, "5.8"), ("rdp_npn_pair_x2", INNER, "11.6"),
    ("rdp_npn_pair_x4", OUTER, "5.8"), ("rdp_npn_pair_x4", INNER, "11.6"),
    ("rdp_npn_pair_x4", 0, "0")], ids=["x2_outer", "x2_inner", "x4_outer", "x4_inner", "x4_dummy"])
@pytest.mark.parametrize("change", EMITTERS)
def test_resized_emitter_fails(tmp_path, cell, index, place, change):
    width, length, size = EMITTERS[change]
    layout = derive(tmp_path, cell, variants.resize_emitter(index, width, length))
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  {cell}: npn13G2 at ({place}, 0) um has an emitter window of {size} um, "
                         f"the other units 0.07 x 0.9 um, a matched structure takes one unit size"]


def test_larger_outline_fails(tmp_path):
    layout = derive(tmp_path, "rdp_npn_pair_x4", variants.grow_outline(INNER, 5))
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == ["  rdp_npn_pair_x4: npn13G2 at (11.6, 0) um has an outline (TRANS) of "
                         "4.91 x 5.32 um, the other units 4.9 x 5.31 um, a matched structure takes "
                         "one unit size"]


# centroid

SHIFTS = {"x": (1, 0), "y": (0, -1)}


def shifted(tmp_path, cell, index, axis, nm, swap):
    dx, dy = SHIFTS[axis]
    return derive(tmp_path, cell, variants.move_device(index, dx * nm, dy * nm), swap=swap)


@ORDERS
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("index", [OUTER, INNER], ids=["outer", "inner"])
def test_centroid_ten_nm_off_fails(tmp_path, swap, axis, index):
    layout = shifted(tmp_path, "rdp_npn_pair_x2", index, axis, 20, swap)
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "centroid")
    assert len(found) == 1, lines
    sign = "+" if sum(SHIFTS[axis]) > 0 else "-"
    assert f"collector net {NAMES[(index, swap)]} (2 devices): centroid 10 nm off" in found[0]
    assert f"{axis} {sign}10 nm" in found[0]


@ORDERS
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("index", [OUTER, INNER], ids=["outer", "inner"])
def test_centroid_five_nm_off_passes(tmp_path, swap, axis, index):
    layout = shifted(tmp_path, "rdp_npn_pair_x2", index, axis, 10, swap)
    code, lines = check(layout)
    assert code == 0, lines
    assert lines[0].endswith("worst centroid offset 5 nm")


@pytest.mark.parametrize("shift,passes", [(40, False), (20, True)])
def test_centroid_limit_on_four_device_groups(tmp_path, shift, passes):
    layout = shifted(tmp_path, "rdp_npn_pair_x4", OUTER, "x", shift, False)
    code, lines = check(layout)
    assert (code == 0) == passes, lines
    if not passes:
        assert faults_with(lines, "collector net CA (4 devices): centroid 10 nm off")


@pytest.mark.parametrize("order,moved", [("ABBA", "CA"), ("BAAB", "CB")])
def test_drawn_row_names_the_displaced_group(tmp_path, order, moved):
    row = [(0, "D")] + [(5800 * (k + 1), group) for k, group in enumerate(order)] + [(29000, "D")]
    row[1] = (5820, row[1][1])
    layout = npn_grid.draw(generated("rdp_npn_pair_x2"), tmp_path / "row.gds", [(0, row)])
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "centroid")
    assert len(found) == 1 and f"collector net {moved} (2 devices): centroid 10 nm off" in found[0]


def test_centroid_matches_hand_calculation(tmp_path):
    rows = [
        (3000, [(980, "D"), (6800, "A"), (12600, "B"), (18400, "D")]),
        (17000, [(1000, "D"), (6800, "B"), (12630, "A", 10), (18400, "D")]),
    ]
    layout = npn_grid.draw(generated("rdp_npn_pair_x2"), tmp_path / "grid.gds", rows)
    result, = structure.check_file(layout)
    groups = {group.net: (group.x * result.dbu, group.y * result.dbu) for group in result.groups}
    offsets = {group.net: (group.dx_nm, group.dy_nm) for group in result.groups}

    # by hand, in um
    # steps along the rows 5.82 5.8 5.8 and 5.8 5.83 5.77, median pitch 5.8
    # x minus column times pitch 0.98 1 1 1 and 1 1 1.03 1, median origin 1
    # steps along the columns 14 14 14.01 14, median pitch 14
    # y minus row times pitch 3 3 3 3 and 3 3 3.01 3, median origin 3
    # active devices in columns 1 to 2 and rows 0 to 1 put the common centroid
    # at (1 + 1.5 x 5.8, 3 + 0.5 x 14) = (9.7, 10)
    # A at (6.8, 3) and (12.63, 17.01) gives (9.715, 10.005)
    # B at (12.6, 3) and (6.8, 17) gives (9.7, 10)
    # the left dummy of the lower row stands at 0.98, 20 nm off its place at 1
    # the centre of the dummy frame, (0.98 + 18.4) / 2 = 9.69, would blame B
    assert groups["CA"] == pytest.approx((9.715, 10.005))
    assert groups["CB"] == pytest.approx((9.7, 10.0))
    assert offsets["CA"] == (15, 5)
    assert offsets["CB"] == (0, 0)
    assert result.faults == [
        "dummy at (0.98, 3) um at the left end of the row at y = 3 um stands 5.82 um from its "
        "neighbour in x, the pitch there is 5.8 um, which leaves it 20 nm off its place, limit 5 nm",
        "group on collector net CA (2 devices): centroid 15 nm off the common centroid "
        "(x +15 nm, y +5 nm), limit 5 nm"]


def test_symmetric_two_by_two_passes(tmp_path):
    rows = [
        (0, [(0, "D"), (5800, "A"), (11600, "B"), (17400, "D")]),
        (14000, [(0, "D"), (5800, "B"), (11600, "A"), (17400, "D")]),
    ]
    layout = npn_grid.draw(generated("rdp_npn_pair_x2"), tmp_path / "grid.gds", rows)
    code, lines = check(layout)
    assert code == 0, lines
    assert "8 npn13G2, 4 dummies, 2 groups" in lines[0]


# unreadable or empty input

def test_missing_gds_fails(tmp_path):
    code, lines = check(tmp_path / "absent.gds")
    assert code == 1
    assert faults_with(lines, "no such GDS file")


def test_random_bytes_fail(tmp_path):
    code, lines = check(garbled.random_bytes(tmp_path / "random.gds"))
    assert code == 1
    assert faults_with(lines, "cannot read the GDS")


def test_truncated_gds_fails(tmp_path):
    path = garbled.truncated(generated("rdp_npn_pair_x2"), tmp_path / "half.gds")
    code, lines = check(path)
    assert code == 1
    assert faults_with(lines, "cannot read the GDS")


def test_cell_without_devices_fails():
    code, lines = check(generated("rdp_guard_ring_w10h6"))
    assert code == 1
    assert faults_with(lines, "no devices found")


def test_gds_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, lines = check(path)
    assert code == 1
    assert faults_with(lines, "holds no cell")


def test_missing_cell_fails():
    code, lines = check("--cell", "rdp_npn_pair_x3", generated("rdp_npn_pair_x2"))
    assert code == 1
    assert faults_with(lines, "no cell rdp_npn_pair_x3 in the GDS")


def test_unresolved_collector_fails(tmp_path):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.unwire_collector(OUTER))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "net cannot be resolved")
    assert len(found) == 1 and "at (5.8, 0) um: its collector" in found[0]


def test_device_without_outline_fails(tmp_path):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.remove_outline(OUTER))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "emitter window at (5.8, 0) um lies outside any npn13G2 outline")


def test_shorted_collectors_fail(tmp_path):
    layout = derive(tmp_path, "rdp_npn_pair_x2", variants.short_nets("CA", "CB"))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "only 1 matched group")


# group sizes

# The row keeps both groups on one centroid, so only the count fails, with
# either group the larger.
@pytest.mark.parametrize("order,counts", [("ABAABA", "CA 4, collector net CB 2"),
                                          ("BABBAB", "CA 2, collector net CB 4")])
def test_unequal_groups_fail(tmp_path, order, counts):
    row = [(0, "D")] + [(5800 * (k + 1), group) for k, group in enumerate(order)] + [(40600, "D")]
    layout = npn_grid.draw(generated("rdp_npn_pair_x2"), tmp_path / "row.gds", [(0, row)])
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  rdp_npn_grid: the groups hold unequal numbers of devices (collector net "
                         f"{counts}), a pair takes groups of equal size"]


# dummy places

def test_detached_dummies_fail(tmp_path):
    row = [(0, "D"), (11600, "A"), (17400, "B"), (23200, "B"), (29000, "A"), (40600, "D")]
    layout = npn_grid.draw(generated("rdp_npn_pair_x2"), tmp_path / "row.gds", [(0, row)])
    code, lines = check(layout)
    assert code == 1
    assert len(faults_with(lines, "stands 11.6 um from its neighbour in x, the pitch there is 5.8 um")) == 2


# Both end dummies move out, by unequal amounts in either order. The
# generators draw dummies exactly on the pitch, so one grid step passes and
# two fail, and the groups are never blamed.
@pytest.mark.parametrize("left,right,faults", [(5, 5, 0), (10, 10, 2), (10, 5, 1), (5, 10, 1)])
def test_dummy_place_limit(tmp_path, left, right, faults):
    row = [(-left, "D"), (5800, "A"), (11600, "B"), (17400, "B"), (23200, "A"), (29000 + right, "D")]
    layout = npn_grid.draw(generated("rdp_npn_pair_x2"), tmp_path / "row.gds", [(0, row)])
    code, lines = check(layout)
    assert code == (1 if faults else 0), lines
    found = faults_with(lines, "from its neighbour in x, the pitch there is 5.8 um, which leaves it 10 nm")
    assert len(found) == faults, lines
    assert len(lines) == 1 + faults, lines
    assert not faults_with(lines, "centroid"), lines
