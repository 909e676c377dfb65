import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from structure_checks import PYTHON, ROOT, TOOL, check, faults_with, generated, structure

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import array_variants as arrays  # noqa: E402
import garbled  # noqa: E402
import layers  # noqa: E402
import pair_variants  # noqa: E402
import unit_grid  # noqa: E402


# rows, columns and groups of each generated array
ARRAYS = {
    "rdp_unit_array_3x3": (3, 3, 3),
    "rdp_unit_array_7x9": (7, 9, 6),
    "rdp_unit_array_15x17": (15, 17, 19),
}
SMALL = "rdp_unit_array_3x3"
DAC = "rdp_unit_array_15x17"

# places of rdp_unit_array_3x3 from the lower left, dummy ring included
#   row 3  B A A
#   row 2  B C B
#   row 1  A A B
CENTER = (2, 2)
ORDERS = pytest.mark.parametrize("swap", [False, True], ids=["AB", "BA"])


def derive(tmp_path, cell, *operations, names=()):
    if names:
        operations += (pair_variants.swap_names([names]),)
    return arrays.derive(generated(cell), tmp_path / f"{cell}.gds", *operations)


def called(name, names):
    return {names[0]: names[1], names[1]: names[0]}.get(name, name) if names else name


def ring_boxes(path):
    layout = db.Layout()
    layout.read(str(path))
    return pair_variants.ring_boxes(layout, layout.top_cells()[0])


def places_of(cell, group):
    return [place for place, name in arrays.owners(generated(cell)).items() if name == group]


# generated arrays

@pytest.mark.parametrize("cell", ARRAYS)
def test_generated_array_passes(cell):
    rows, columns, groups = ARRAYS[cell]
    devices = (rows + 2) * (columns + 2)
    code, lines = check(generated(cell))
    assert code == 0, lines
    assert lines == [f"PASS {cell} ({generated(cell)}): {devices} sg13_lv_nmos, "
                     f"{devices - rows * columns} dummies, {groups} groups, worst centroid offset 0 nm"]


def test_command_line_checks_every_array():
    paths = [str(generated(cell)) for cell in ARRAYS]
    run = subprocess.run([PYTHON, str(TOOL), *paths], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [line[:4] for line in run.stdout.splitlines()] == ["PASS"] * 3


def test_dac_weights_on_its_own_array():
    result, = structure.check_file(generated(DAC))
    assert result.passed, result.faults
    weights = {group.net: len(group.devices) for group in result.groups}
    thermometer = {f"T{k:02d}": 16 for k in range(1, 16)}
    assert weights == {**thermometer, "B3": 8, "B2": 4, "B1": 2, "B0": 1}
    assert all(group.offset_nm == 0 for group in result.groups)


# A thermometer unit trades places with a unit of B0 or B1 in the same row,
# the pair furthest apart whose drains both lie under the other group's
# track. Each group's centroid then moves along the row by the distance
# between the two units over the size of the group.
def swap_partners(partner):
    owners = arrays.owners(generated(DAC))
    binary = min(place for place, group in owners.items() if group == partner)
    row = {column: group for (r, column), group in owners.items() if r == binary[0]}

    def reach(group):
        return max(column for column, name in row.items() if name == group)

    columns = [column for column, group in row.items() if group.startswith("T")
               and column < reach(partner) and binary[1] < reach(group)]
    column = max(columns, key=lambda c: abs(c - binary[1]))
    return (binary[0], column), binary, row[column]


def column_pitch(cell):
    layout = db.Layout()
    layout.read(str(generated(cell)))
    found = arrays.units(layout.top_cells()[0])
    return found[(0, 1)].trans.disp.x - found[(0, 0)].trans.disp.x


def nm_text(value):
    return f"{float(value):.1f}".removesuffix(".0")


@pytest.mark.parametrize("partner,size", [("B0", 1), ("B1", 2)])
def test_dac_array_with_swapped_units_fails(tmp_path, partner, size):
    thermometer, binary, segment = swap_partners(partner)
    distance = Fraction((binary[1] - thermometer[1]) * column_pitch(DAC))
    layout = derive(tmp_path, DAC, arrays.swap_drains(thermometer, binary))
    code, lines = check(layout)
    assert code == 1
    assert len(faults_with(lines, "centroid")) == 2, lines
    for group, count, shift in ((segment, 16, distance / 16), (partner, size, -distance / size)):
        devices = f"{count} device{'s' if count > 1 else ''}"
        sign = "+" if shift > 0 else ""
        text = (f"group on drain net {group} ({devices}): centroid {nm_text(abs(shift))} nm off "
                f"the common centroid (x {sign}{nm_text(shift)} nm, y 0 nm), limit 5 nm")
        assert faults_with(lines, text), (text, lines)


# guard ring

@ORDERS
@pytest.mark.parametrize("cell", [SMALL, "rdp_unit_array_7x9"])
def test_one_grid_step_gap_in_ring_metal1_fails(tmp_path, cell, swap):
    layout = derive(tmp_path, cell, arrays.ring_gap(5), names=("A", "B") if swap else ())
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "no closed guard ring on Metal1 encloses all"), lines


def test_gap_in_ring_activ_fails(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.ring_gap(5, arrays.ACTIV))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "guard ring's Metal1 is closed but the p+ Activ under it is open")


def um_text(value):
    return f"{value / 1000:.4f}".rstrip("0").rstrip(".")


def intact(cell):
    rows, columns, groups = ARRAYS[cell]
    devices = (rows + 2) * (columns + 2)
    return devices, (f"{devices} sg13_lv_nmos, {devices - rows * columns} dummies, {groups} groups, "
                     "worst centroid offset 0 nm")


# The row-0 tap rail and the two sides of the ring close a loop around every
# device when the bottom side is gone or cut, but the loop leaves the bottom
# edge of its outline open.
BOTTOM_FAULTS = {"removed": None, "gap": 500, "one_step": 5}


@pytest.mark.parametrize("cell", ["rdp_unit_array_7x9", DAC])
@pytest.mark.parametrize("fault", BOTTOM_FAULTS)
def test_bottom_side_of_ring_fails(tmp_path, cell, fault):
    width = BOTTOM_FAULTS[fault]
    if width is None:
        operation = pair_variants.remove_side("bottom")
    else:
        operation = pair_variants.side_gap("bottom", width)
    layout = derive(tmp_path, cell, operation)
    outer, inner = ring_boxes(generated(cell))
    if width is None:
        stretch = f"{um_text(inner.left)} to {um_text(inner.right)}"
    else:
        middle = outer.center().x
        stretch = f"{um_text(middle)} to {um_text(middle + width)}"
    devices, _ = intact(cell)
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [
        f"  {cell}: no closed guard ring on Metal1 encloses all {devices} devices, the outer Metal1 "
        f"loop around them is open on its bottom side from x = {stretch} um",
        f"  {cell}: dummies and centroids not checked without a guard ring"]


@pytest.mark.parametrize("cell", ["rdp_unit_array_7x9", DAC])
def test_gap_in_bottom_side_activ_fails(tmp_path, cell):
    layout = derive(tmp_path, cell, pair_variants.side_gap("bottom", 500, layers.ACTIV))
    middle = ring_boxes(generated(cell))[0].center().x
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "the guard ring's Metal1 is closed but the p+ Activ under it is open on "
                       f"its bottom side from x = {um_text(middle)} to {um_text(middle + 500)} um"), lines


SIDE_FAULTS = {
    "removed": (lambda side: pair_variants.remove_side(side), "no closed guard ring on Metal1 encloses all"),
    "gap": (lambda side: pair_variants.side_gap(side, 500), "no closed guard ring on Metal1 encloses all"),
    "activ_gap": (lambda side: pair_variants.side_gap(side, 500, layers.ACTIV),
                  "the guard ring's Metal1 is closed but the p+ Activ under it is open"),
}


@pytest.mark.parametrize("side", ["top", "left", "right"])
@pytest.mark.parametrize("fault", SIDE_FAULTS)
def test_other_side_of_ring_fails(tmp_path, side, fault):
    operation, text = SIDE_FAULTS[fault]
    layout = derive(tmp_path, "rdp_unit_array_7x9", operation(side))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, text), lines


# A side 0.2 um narrower, cut from outside along the whole outline or from
# inside between the two other sides, still closes the ring.
@pytest.mark.parametrize("side,inside", [("bottom", False), ("top", False), ("left", False),
                                         ("right", False), ("bottom", True), ("top", True)],
                         ids=["bottom", "top", "left", "right", "bottom_inside", "top_inside"])
def test_narrowed_side_of_ring_passes(tmp_path, side, inside):
    cell = "rdp_unit_array_7x9"
    layout = derive(tmp_path, cell, pair_variants.narrow_side(side, 200, inside))
    code, lines = check(layout)
    assert code == 0, lines
    assert lines == [f"PASS {cell} ({layout}): {intact(cell)[1]}"]


# With the ends of both sides cut back to the row-0 tap rail, nothing of the
# ring reaches past the rail, which then reads as a ring side 0.3 um wide.
@pytest.mark.xfail(strict=True, reason="a tap rail that the sides end flush with is taken for the "
                   "ring's bottom side")
@pytest.mark.parametrize("cell", ["rdp_unit_array_7x9", DAC])
def test_ring_cut_back_to_tap_rail_fails(tmp_path, cell):
    layout = derive(tmp_path, cell, arrays.cut_below_rail())
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "guard ring"), lines


def test_gate_poly_over_tap_rail_is_no_device(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.poly_over_rail())
    code, lines = check(layout)
    assert code == 0, lines
    assert "25 sg13_lv_nmos, 16 dummies" in lines[0]


# dummies

def edges(cell):
    rows, columns, _ = ARRAYS[cell]
    return {
        "corner": (0, 0),
        "bottom": (0, columns // 2 + 1),
        "left": (rows // 2 + 1, 0),
        "top": (rows + 1, 1),
        "right": (1, columns + 1),
    }


@pytest.mark.parametrize("edge", ["corner", "bottom", "left", "top", "right"])
@pytest.mark.parametrize("cell", [SMALL, "rdp_unit_array_7x9"])
def test_missing_perimeter_dummy_fails(tmp_path, cell, edge):
    layout = derive(tmp_path, cell, arrays.remove_unit(edges(cell)[edge]))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "no dummy at")
    assert len(found) == 1 and "on the edge of the array, its perimeter is open" in found[0], lines
    assert faults_with(lines, "centroids not checked")


def test_missing_corner_dummy_is_located(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.remove_unit((0, 0)))
    _, lines = check(layout)
    assert faults_with(lines, "no dummy at (0, -0.095) um on the edge of the array"), lines


@ORDERS
@pytest.mark.parametrize("place,neighbour", [((2, 0), (2, 1)), ((1, 0), (1, 1)),
                                             ((0, 1), (1, 1)), ((1, 4), (1, 3))],
                         ids=["left", "left_low", "bottom", "right"])
def test_perimeter_dummy_made_active_fails(tmp_path, swap, place, neighbour):
    names = ("A", "B") if swap else ()
    layout = derive(tmp_path, SMALL, arrays.activate_dummy(place, neighbour), names=names)
    group = called(arrays.owners(generated(SMALL))[neighbour], names)
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "no dummy at")
    assert len(found) == 1, lines
    assert f"on the edge of the array, the unit there is active with its drain on {group}" in found[0]


def test_missing_unit_inside_array_fails(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.remove_unit(CENTER))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "no unit at (6.2, 5.705) um inside the array"), lines


# A dummy off its place is charged to the dummy and never to a group.
DUMMY_FAULTS = {
    "left_x": (SMALL, (2, 0), (20, 0), "dummy at (0.02, 5.705) um on the left edge of the array "
               "stands 3.08 um from its neighbour in x, the pitch there is 3.1 um, which leaves it "
               "20 nm off its place, limit 5 nm"),
    "left_y": (SMALL, (2, 0), (0, 20), "dummy at (0, 5.725) um on the left edge of the array "
               "stands 2.92 um from its neighbour in y, the pitch there is 2.9 um, which leaves it "
               "20 nm off its place, limit 5 nm"),
    "corner_y": (SMALL, (0, 0), (0, 20), "dummy at (0, -0.075) um in the lower left corner of the "
                 "array stands 2.88 um from its neighbour in y, the pitch there is 2.9 um, which "
                 "leaves it 20 nm off its place, limit 5 nm"),
    "top_y": (SMALL, (4, 2), (0, -20), "dummy at (6.2, 11.485) um on the top edge of the array "
              "stands 2.88 um from its neighbour in y, the pitch there is 2.9 um, which leaves it "
              "20 nm off its place, limit 5 nm"),
    "dac_bottom_x": (DAC, (0, 5), (-20, 0), "dummy at (30.48, -0.095) um on the bottom edge of the "
                     "array stands 6.08 um from its neighbour in x, the pitch there is 6.1 um, which "
                     "leaves it 20 nm off its place, limit 5 nm"),
}


@pytest.mark.parametrize("case", DUMMY_FAULTS)
def test_dummy_twenty_nm_off_fails(tmp_path, case):
    cell, place, (dx, dy), fault = DUMMY_FAULTS[case]
    layout = derive(tmp_path, cell, arrays.move_units([place], dx, dy))
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  {cell}: {fault}"]


@pytest.mark.parametrize("case", DUMMY_FAULTS)
def test_dummy_five_nm_off_passes(tmp_path, case):
    cell, place, (dx, dy), _ = DUMMY_FAULTS[case]
    layout = derive(tmp_path, cell, arrays.move_units([place], dx // 4, dy // 4))
    code, lines = check(layout)
    assert code == 0, lines
    assert lines[0].endswith("worst centroid offset 0 nm")


# The dummies at both ends of the middle row move out, by unequal amounts in
# either order.
@pytest.mark.parametrize("left,right,faults", [(5, 5, 0), (10, 10, 2), (10, 5, 1), (5, 10, 1)])
def test_dummy_place_limit(tmp_path, left, right, faults):
    layout = derive(tmp_path, SMALL, arrays.move_units([(2, 0)], -left, 0),
                    arrays.move_units([(2, 4)], right, 0))
    code, lines = check(layout)
    assert code == (1 if faults else 0), lines
    found = faults_with(lines, "from its neighbour in x, the pitch there is 3.1 um, which leaves it 10 nm")
    assert len(found) == faults, lines
    assert len(lines) == 1 + faults, lines
    assert not faults_with(lines, "centroid"), lines


# centroid

SHIFTS = {"x": (1, 0), "-x": (-1, 0), "y": (0, 1), "-y": (0, -1)}


def moved(cell, group, axis, nm):
    dx, dy = SHIFTS[axis]
    return arrays.move_units(places_of(cell, group), dx * nm, dy * nm)


def signed(value):
    return f"{value:+d}" if value else "0"


# Each moved group is also checked under the name of a group of another size.
GROUPS = pytest.mark.parametrize("cell,group,size,other", [
    (SMALL, "C", 1, "A"), (SMALL, "A", 4, "C"), (DAC, "B0", 1, "T08"), (DAC, "T08", 16, "B0")])


@pytest.mark.parametrize("renamed", [False, True], ids=["own_name", "renamed"])
@pytest.mark.parametrize("axis", SHIFTS)
@GROUPS
def test_group_ten_nm_off_fails(tmp_path, cell, group, size, other, axis, renamed):
    names = (group, other) if renamed else ()
    layout = derive(tmp_path, cell, moved(cell, group, axis, 10), names=names)
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "centroid")
    assert len(found) == 1, lines
    devices = f"{size} device{'s' if size > 1 else ''}"
    assert f"drain net {called(group, names)} ({devices}): centroid 10 nm off" in found[0]
    dx, dy = SHIFTS[axis]
    assert f"(x {signed(10 * dx)} nm, y {signed(10 * dy)} nm)" in found[0]


@pytest.mark.parametrize("axis", SHIFTS)
@GROUPS
def test_group_five_nm_off_passes(tmp_path, cell, group, size, other, axis):
    layout = derive(tmp_path, cell, moved(cell, group, axis, 5))
    code, lines = check(layout)
    assert code == 0, lines
    assert lines[0].endswith("worst centroid offset 5 nm")


# Groups A and B are moved by unequal amounts, each way round, so that the
# fault and the summary follow the larger offset and not the order of the
# groups.
@ORDERS
@pytest.mark.parametrize("first,second", [(10, 5), (5, 10)])
def test_larger_of_two_offsets_fails(tmp_path, swap, first, second):
    names = ("A", "B") if swap else ()
    layout = derive(tmp_path, SMALL, moved(SMALL, "A", "x", first), moved(SMALL, "B", "x", second),
                    names=names)
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "centroid")
    assert len(found) == 1, lines
    worse = called("A" if first > second else "B", names)
    assert f"drain net {worse} (4 devices): centroid 10 nm off" in found[0]


@ORDERS
@pytest.mark.parametrize("full", ["A", "B"])
def test_larger_of_two_offsets_is_the_worst(tmp_path, swap, full):
    names = ("A", "B") if swap else ()
    part = "B" if full == "A" else "A"
    layout = derive(tmp_path, SMALL, moved(SMALL, full, "x", 5),
                    arrays.move_units(places_of(SMALL, part)[:1], 10, 0), names=names)
    result, = structure.check_file(layout)
    assert result.passed, result.faults
    offsets = {group.net: group.offset_nm for group in result.groups}
    assert offsets == {called(full, names): 5, called(part, names): 2.5, "C": 0}
    assert result.summary.endswith("worst centroid offset 5 nm")


# A unit drawn with its gate contacts below, as the dummies are, has its
# channel 190 nm higher inside the same outline.
def test_unit_with_turned_gate_contacts_fails(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.flip_unit(CENTER))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "centroid") == [
        f"  {SMALL}: group on drain net C (1 device): centroid 190 nm off the common centroid "
        "(x 0 nm, y +190 nm), limit 5 nm"]


def test_centroid_matches_hand_calculation(tmp_path):
    plan = ["DDDD",
            "DBAD",
            "DABD",
            "DDDD"]
    moves = {(1, 1): (20, 10), (2, 3): (20, 0)}
    layout = unit_grid.draw(generated(SMALL), tmp_path / "grid.gds", plan, moves)
    result, = structure.check_file(layout)
    groups = {group.net: (group.x * result.dbu, group.y * result.dbu) for group in result.groups}
    offsets = {group.net: (group.dx_nm, group.dy_nm) for group in result.groups}

    # by hand, in um, on a pitch of 3.1 um by 2.9 um
    # every channel, active or dummy, is 0.095 below its place
    # steps along the rows are 3.1 but for 3.12 and 3.08 in the lower middle
    # row and 3.12 in the upper, median pitch 3.1
    # steps along the columns are 2.9 but for 2.91 and 2.89 in column 1,
    # median pitch 2.9
    # x minus column times pitch is 0 but for 0.02 twice, median origin 0
    # y minus row times pitch is -0.095 but for -0.085 once, median origin -0.095
    # active units in columns 1 to 2 and rows 1 to 2 put the common centroid
    # at (0 + 1.5 x 3.1, -0.095 + 1.5 x 2.9) = (4.65, 4.255)
    # A at (3.1 + 0.02, 2.9 - 0.095 + 0.01) and (6.2, 5.8 - 0.095) gives (4.66, 4.26)
    # B at (6.2, 2.9 - 0.095) and (3.1, 5.8 - 0.095) gives (4.65, 4.255)
    # the dummy at the right end of the upper middle row stands at 9.32, 20 nm
    # off its place at 9.3
    # the centre of the dummy frame, (0 + 9.32) / 2 = 4.66, would blame B
    assert groups["A"] == pytest.approx((4.66, 4.26))
    assert groups["B"] == pytest.approx((4.65, 4.255))
    assert offsets["A"] == (10, 5)
    assert offsets["B"] == (0, 0)
    assert result.faults == [
        "dummy at (9.32, 5.705) um on the right edge of the array stands 3.12 um from its "
        "neighbour in x, the pitch there is 3.1 um, which leaves it 20 nm off its place, limit 5 nm",
        "group on drain net A (2 devices): centroid 10 nm off the common centroid "
        "(x +10 nm, y +5 nm), limit 5 nm"]


def test_symmetric_two_by_two_passes(tmp_path):
    layout = unit_grid.draw(generated(SMALL), tmp_path / "grid.gds", ["DDDD", "DBAD", "DABD", "DDDD"])
    code, lines = check(layout)
    assert code == 0, lines
    assert "16 sg13_lv_nmos, 12 dummies, 2 groups, worst centroid offset 0 nm" in lines[0]


# sources on Metal4

SQUARE = ["DDDD", "DBAD", "DABD", "DDDD"]


# The sources reach the ring only through a Metal4 strap over each row and a
# Metal4 and Metal5 frame, which via stacks tie to the ring's Metal1.
@pytest.mark.parametrize("ties", [unit_grid.SIDES, ("left",)], ids=["four_ties", "one_tie"])
def test_sources_on_metal4_pass(tmp_path, ties):
    layout = unit_grid.draw(generated(SMALL), tmp_path / "grid.gds", SQUARE, sources="metal4", ties=ties)
    result, = structure.check_file(layout)
    assert result.passed, result.faults
    assert {device.names["source"] for device in result.devices} == {"VSS"}
    assert result.summary == "16 sg13_lv_nmos, 12 dummies, 2 groups, worst centroid offset 0 nm"


def test_sources_on_untied_frame_fail(tmp_path):
    layout = unit_grid.draw(generated(SMALL), tmp_path / "grid.gds", SQUARE, sources="metal4", ties=())
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "has neither source/drain on VSS")
    assert len(found) == 4, lines


@pytest.mark.parametrize("label", [layers.LABEL4, layers.LABEL5], ids=["metal4", "metal5"])
def test_ring_named_by_label_on_frame(tmp_path, label):
    layout = unit_grid.draw(generated(SMALL), tmp_path / "grid.gds", SQUARE, sources="metal4",
                            vss_label=label)
    result, = structure.check_file(layout)
    assert result.passed, result.faults
    assert {device.names["source"] for device in result.devices} == {"VSS"}


# gate size

GATES = {
    "longer": ((1, 1), {"longer": 5}, "(3.1025, 2.805) um has a gate of W 1 um and L 2.005 um"),
    "narrower": ((1, 1), {"narrower": 5}, "(3.1, 2.8025) um has a gate of W 0.995 um and L 2 um"),
    "centre_longer": (CENTER, {"longer": 5}, "(6.2025, 5.705) um has a gate of W 1 um and L 2.005 um"),
    "dummy_longer": ((0, 2), {"longer": 5}, "(6.2025, -0.095) um has a gate of W 1 um and L 2.005 um"),
    "dummy_narrower": ((0, 2), {"narrower": 5}, "(6.2, -0.0975) um has a gate of W 0.995 um and L 2 um"),
}


@pytest.mark.parametrize("case", GATES)
def test_resized_gate_fails(tmp_path, case):
    place, change, fault = GATES[case]
    layout = derive(tmp_path, SMALL, arrays.resize_gate(place, **change))
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  {SMALL}: sg13_lv_nmos at {fault}, the other units W 1 um and L 2 um, "
                         "a matched structure takes one unit size"]


# unreadable input and unresolved nets

def test_missing_array_gds_fails(tmp_path):
    code, lines = check(tmp_path / "rdp_unit_array_3x3.gds")
    assert code == 1
    assert faults_with(lines, "no such GDS file")


def test_truncated_array_gds_fails(tmp_path):
    code, lines = check(garbled.truncated(generated(DAC), tmp_path / "half.gds"))
    assert code == 1
    assert faults_with(lines, "cannot read the GDS")


def test_missing_array_cell_fails():
    code, lines = check("--cell", "rdp_unit_array_5x5", generated(SMALL))
    assert code == 1
    assert faults_with(lines, "no cell rdp_unit_array_5x5 in the GDS")


def test_unresolved_drain_fails(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.unwire_drain((1, 1)))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "net cannot be resolved")
    assert len(found) == 1 and "at (3.1, 2.805) um: its left source/drain does not reach Metal1" in found[0]


# known weaknesses

def test_detached_dummy_columns_fail(tmp_path):
    plan = ["D.DD.D",
            "D.BA.D",
            "D.AB.D",
            "D.DD.D"]
    layout = unit_grid.draw(generated(SMALL), tmp_path / "grid.gds", plan)
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "from its neighbour in x"), lines


def test_wider_unit_fails(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.widen_unit((1, 1), 100))
    code, lines = check(layout)
    assert code == 1
    assert len(faults_with(lines, "a matched structure takes one unit size")) == 1, lines


def test_wider_dummy_fails(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.widen_unit((0, 2), 100))
    code, lines = check(layout)
    assert code == 1
    assert len(faults_with(lines, "a matched structure takes one unit size")) == 1, lines


def test_unit_ten_nm_wider_fails(tmp_path):
    layout = derive(tmp_path, SMALL, arrays.widen_unit((2, 2), 5))
    code, lines = check(layout)
    assert code == 1
    assert len(faults_with(lines, "a matched structure takes one unit size")) == 1, lines
