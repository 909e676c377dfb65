import contextlib
import importlib.util
import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PRIMS = ROOT / "build" / "prims"
TOOL = ROOT / "tools" / "structure.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import array_variants as arrays  # noqa: E402
import garbled  # noqa: E402
import pair_variants  # noqa: E402
import unit_grid  # noqa: E402

spec = importlib.util.spec_from_file_location("structure", TOOL)
structure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(structure)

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


def generated(cell):
    path = PRIMS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make to build the primitive cells first")
    return path


def derive(tmp_path, cell, *operations, names=()):
    if names:
        operations += (pair_variants.swap_names([names]),)
    return arrays.derive(generated(cell), tmp_path / f"{cell}.gds", *operations)


def called(name, names):
    return {names[0]: names[1], names[1]: names[0]}.get(name, name) if names else name


def check(*args):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = structure.main([str(arg) for arg in args])
    return code, output.getvalue().splitlines()


def faults_with(lines, words):
    return [line for line in lines if line.startswith("  ") and words in line]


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


# The middle row of the DAC's array reads, from the left,
#   T15 B3 B3 B3 B3 B2 B2 B1 B0 B1 B2 B2 B3 B3 B3 B3 T15
# and its left T15 unit trades places with B0 or B1, 8 or 7 columns of
# 6.1 um to the right. T15 moves by 8 x 6.1 / 16 = 3.05 um or
# 7 x 6.1 / 16 = 2.66875 um, B0 by -48.8 um, B1 by -42.7 / 2 = -21.35 um.
SWAPS = {
    "B0": ["T15 (16 devices): centroid 3050 nm off the common centroid (x +3050 nm, y 0 nm)",
           "B0 (1 device): centroid 48800 nm off the common centroid (x -48800 nm, y 0 nm)"],
    "B1": ["T15 (16 devices): centroid 2668.8 nm off the common centroid (x +2668.8 nm, y 0 nm)",
           "B1 (2 devices): centroid 21350 nm off the common centroid (x -21350 nm, y 0 nm)"],
}


@pytest.mark.parametrize("partner", SWAPS)
def test_dac_array_with_swapped_units_fails(tmp_path, partner):
    middle = places_of(DAC, "B0")[0][0]
    thermometer = min(place for place in places_of(DAC, "T15") if place[0] == middle)
    binary = min(place for place in places_of(DAC, partner) if place[0] == middle)
    layout = derive(tmp_path, DAC, arrays.swap_drains(thermometer, binary))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "centroid")
    assert len(found) == 2, lines
    for fault, text in zip(found, SWAPS[partner]):
        assert fault.endswith(f"group on drain net {text}, limit 5 nm")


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
    layout = unit_grid.draw(generated(SMALL), tmp_path / "grid.gds", plan, {(1, 1): (20, 10)})
    result, = structure.check_file(layout)
    groups = {group.net: (group.x * result.dbu, group.y * result.dbu) for group in result.groups}
    offsets = {group.net: (group.dx_nm, group.dy_nm) for group in result.groups}

    # by hand, in um, on a pitch of 3.1 um by 2.9 um
    # every channel, active or dummy, is 0.095 below its place
    # A at (3.1 + 0.02, 2.9 - 0.095 + 0.01) and (6.2, 5.8 - 0.095) gives (4.66, 4.26)
    # B at (6.2, 2.9 - 0.095) and (3.1, 5.8 - 0.095) gives (4.65, 4.255)
    # dummy channels on x 0 and 9.3, y -0.095 and 8.605 put the common centroid
    # at (4.65, 4.255)
    assert groups["A"] == pytest.approx((4.66, 4.26))
    assert groups["B"] == pytest.approx((4.65, 4.255))
    assert offsets["A"] == (10, 5)
    assert offsets["B"] == (0, 0)
    assert result.faults == [
        "group on drain net A (2 devices): centroid 10 nm off the common centroid "
        "(x +10 nm, y +5 nm), limit 5 nm"]


def test_symmetric_two_by_two_passes(tmp_path):
    layout = unit_grid.draw(generated(SMALL), tmp_path / "grid.gds", ["DDDD", "DBAD", "DABD", "DDDD"])
    code, lines = check(layout)
    assert code == 0, lines
    assert "16 sg13_lv_nmos, 12 dummies, 2 groups, worst centroid offset 0 nm" in lines[0]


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
