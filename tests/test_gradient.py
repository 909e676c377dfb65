import contextlib
import importlib.util
import io
import os
import subprocess
import sys
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from conftest import run_magic
from test_switching_order import cell_groups, segments

ROOT = Path(__file__).resolve().parents[1]
PRIMS = ROOT / "build" / "prims"
TOOL = ROOT / "tools" / "gradient.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import array_variants as arrays  # noqa: E402
import garbled  # noqa: E402
import gradient_arrays  # noqa: E402
import pair_variants  # noqa: E402

spec = importlib.util.spec_from_file_location("gradient", TOOL)
gradient = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gradient)

SMALL = "rdp_unit_array_3x3"
DAC = "rdp_unit_array_15x17"
DAC_GROUPS = cell_groups(DAC)
SEGMENTS = segments()[0]
FIGURES = [f"{shape}.{name}" for shape in ("x", "y", "bowl")
           for name in ("group_error_pct", "group_error_pct", "inl_lsb", "inl_lsb", "dnl_lsb", "dnl_lsb")]

# the hand case, rows from the top; the units of each group are neither
# mirrored through the centre nor about an axis, so a linear gradient in x
# and one in y each leave their own errors
HAND = [["A", "B", "D"],
        ["A", "E", "B"],
        ["D", "C", "C"]]
E = Fraction(6.96) / 1000


def generated(cell):
    path = PRIMS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make to build the primitive cells first")
    return path


def write_order(folder, names, file_name="cell.order"):
    path = Path(folder) / file_name
    path.write_text("".join(f"{name}\n" for name in names))
    return path


def run_tool(*args):
    result = subprocess.run([PYTHON, str(TOOL), *[str(arg) for arg in args]],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.splitlines(), result.stderr.splitlines()


def in_process(*args):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = gradient.main([str(arg) for arg in args])
    return code, output.getvalue().splitlines(), errors.getvalue().splitlines()


def figures_of(lines):
    assert lines[0].startswith("cell = ")
    pairs = [line.split(" = ") for line in lines[1:]]
    assert [name for name, _ in pairs] == FIGURES
    values = {}
    for name, value in pairs:
        values.setdefault(name, []).append(float(value))
    return values


def assert_refused(result, words):
    code, out, err = result
    assert code == 1
    assert out == []
    assert len(err) == 1, err
    assert err[0].startswith("gradient: ")
    assert words in err[0], err[0]


def close(value, expected):
    return float(value) == pytest.approx(float(expected), rel=1e-9, abs=1e-15)


def assert_close(values, expected):
    assert len(values) == len(expected)
    for value, hand in zip(values, expected):
        assert close(value, hand), (values, expected)


def dac_study(path, order, shape, **options):
    _, units = gradient.read_units(path)
    dac = gradient.dac_of(Counter(unit.group for unit in units))
    dac.segments = list(order)
    return gradient.study(units, dac, shape, **options)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    return gradient_arrays.draw(generated(SMALL), folder / "hand.gds", HAND)


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rows")
    return gradient_arrays.draw_rows(generated(DAC), folder / "rows.gds", DAC_GROUPS, 15, 17)


# hand case
#
# units of rdp_unit_array_3x3 (W 1 um, L 2 um) drawn on a pitch of 3.1 um
# by 3.2 um; places in um from the common centre, rows from the top
#   A (-3.1, +3.2)  B (0, +3.2)    D (+3.1, +3.2)
#   A (-3.1, 0)     E (0, 0)       B (+3.1, 0)
#   D (-3.1, -3.2)  C (0, -3.2)    C (+3.1, -3.2)
#
# linear x, largest |x| 3.1 um: dVt -1, 0 and +1 mV in the left, middle and
# right column, unit currents 1 + e, 1 and 1 - e with e = 6.96 /V x 1 mV
# = 0.00696
#   A = (1 + e) + (1 + e) = 2.01392   error +0.696 %
#   B = 1 + (1 - e)       = 1.99304   error -0.348 %
#   C = 1 + (1 - e)       = 1.99304   error -0.348 %
#   D = (1 - e) + (1 + e) = 2         error 0
#   E = 1                             error 0
#   total 9 over 9 units, an ideal share of 1 a unit
#
# segments of 2 switched A B C D, E the binary bit, codes 0 to 9, LSB 9 / 9
#   k     0  1  2        3        4        5        6  7  8  9
#   V(k)  0  1  2.01392  3.01392  4.00696  5.00696  6  7  8  9
#   INL   0  0  +2e      +2e      +e       +e       0  0  0  0
#   DNL      0  +2e      0        -e       0        -e 0  0  0
# INL from 0 to +0.01392, DNL from -0.00696 to +0.01392
#
# switched B A C D, V(2) = B = 1.99304 and V(4) = A + B = 4.00696
#   INL   0  0  -e       -e       +e       +e       0  0  0  0
#   DNL      0  -e       0        +2e      0        -e 0  0  0
#
# linear y, largest |y| 3.2 um: dVt +1, 0 and -1 mV in the top, middle and
# bottom row
#   A = (1 - e) + 1 = 1.99304, B = 1.99304, C = 2 (1 + e) = 2.01392, D = 2, E = 1
#   switched A B C D, INL 0 0 -e -e -2e -2e 0 0 0 0
#
# bowl, largest x^2 + y^2 = 3.1^2 + 3.2^2 = 19.85 um2 at the corners; an
# x edge has 9.61 / 19.85 of the peak and a y edge 10.24 / 19.85
#   B = 2 - e (10.24 + 9.61) / 19.85 = 2 - e, D = 2 - 2e, E = 1
#   total 9 - 6e, an ideal share of 1 - 2e / 3 a unit
#   errors B (1 - e / 2) / (1 - 2e / 3) - 1 = +0.11654 %,
#   D (1 - e) / (1 - 2e / 3) - 1 = -0.23308 %, E 1 / (1 - 2e / 3) - 1 = +0.46616 %

def test_hand_case_places(hand):
    _, units = gradient.read_units(hand)
    places = sorted((unit.group, unit.x, unit.y) for unit in units)
    assert places == sorted([
        ("A", -3100, 3200), ("B", 0, 3200), ("D", 3100, 3200),
        ("A", -3100, 0), ("E", 0, 0), ("B", 3100, 0),
        ("D", -3100, -3200), ("C", 0, -3200), ("C", 3100, -3200)])


def test_hand_case_linear_x(hand):
    figures = dac_study(hand, "ABCD", "x")
    currents = {"A": 2 + 2 * E, "B": 2 - E, "C": 2 - E, "D": 2, "E": 1}
    errors = {"A": 100 * E, "B": -50 * E, "C": -50 * E, "D": 0, "E": 0}
    assert figures.currents.keys() == currents.keys()
    for name in currents:
        assert close(figures.currents[name], currents[name]), name
        assert close(figures.group_errors[name], errors[name]), name
    assert_close(figures.levels, [0, 1, 2 + 2 * E, 3 + 2 * E, 4 + E, 5 + E, 6, 7, 8, 9])
    assert_close(figures.inl, [0, 0, 2 * E, 2 * E, E, E, 0, 0, 0, 0])
    assert_close(figures.dnl, [0, 2 * E, 0, -E, 0, -E, 0, 0, 0])


def test_hand_case_linear_y(hand):
    figures = dac_study(hand, "ABCD", "y")
    errors = {"A": -50 * E, "B": -50 * E, "C": 100 * E, "D": 0, "E": 0}
    for name in errors:
        assert close(figures.group_errors[name], errors[name]), name
    assert_close(figures.inl, [0, 0, -E, -E, -2 * E, -2 * E, 0, 0, 0, 0])


def test_hand_case_bowl(hand):
    figures = dac_study(hand, "ABCD", "bowl")
    share = 1 - 2 * E / 3
    assert close(figures.group_errors["B"], ((1 - E / 2) / share - 1) * 100)
    assert close(figures.group_errors["D"], ((1 - E) / share - 1) * 100)
    assert close(figures.group_errors["E"], (1 / share - 1) * 100)
    assert close(sum(figures.currents.values()), 9 - 6 * E)


def test_hand_case_command_line(hand, tmp_path):
    code, out, err = run_tool(hand, "--order", write_order(tmp_path, "ABCD"))
    assert code == 0, err
    assert err == []
    assert out[0] == "cell = rdp_gradient_grid"
    values = figures_of(out)
    percent = 100 * float(E)
    assert values["x.group_error_pct"] == pytest.approx([-percent / 2, percent], rel=1e-5)
    assert values["x.inl_lsb"] == pytest.approx([0, 2 * float(E)], rel=1e-5)
    assert values["x.dnl_lsb"] == pytest.approx([-float(E), 2 * float(E)], rel=1e-5)
    assert values["y.group_error_pct"] == pytest.approx([-percent / 2, percent], rel=1e-5)
    assert values["y.inl_lsb"] == pytest.approx([-2 * float(E), 0], rel=1e-5)
    assert values["y.dnl_lsb"] == pytest.approx([-float(E), 2 * float(E)], rel=1e-5)


def test_gm_id_and_peak_scale_the_errors(hand, tmp_path):
    order = write_order(tmp_path, "ABCD")
    doubled = figures_of(run_tool(hand, "--order", order, "--gm-id", "13.92")[1])
    halved = figures_of(run_tool(hand, "--order", order, "--peak-mv", "0.5")[1])
    assert doubled["x.inl_lsb"] == pytest.approx([0, 4 * float(E)], rel=1e-5)
    assert halved["x.inl_lsb"] == pytest.approx([0, float(E)], rel=1e-5)


# orders of segments and names

@pytest.mark.parametrize("order,inl,dnl", [
    ("ABCD", (0, 2), (-1, 2)),
    ("BACD", (-1, 1), (-1, 2)),
    ("CDAB", (-1, 1), (-1, 2)),
], ids=["ABCD", "BACD", "CDAB"])
def test_worst_inl_follows_order(hand, tmp_path, order, inl, dnl):
    code, out, err = run_tool(hand, "--order", write_order(tmp_path, order))
    assert code == 0, err
    values = figures_of(out)
    assert values["x.inl_lsb"] == pytest.approx([k * float(E) for k in inl], rel=1e-5, abs=1e-12)
    assert values["x.dnl_lsb"] == pytest.approx([k * float(E) for k in dnl], rel=1e-5, abs=1e-12)


@pytest.mark.parametrize("swap", [False, True], ids=["AC", "CA"])
def test_group_errors_follow_names(hand, tmp_path, swap):
    layout = hand
    if swap:
        layout = pair_variants.derive(hand, tmp_path / "swapped.gds", pair_variants.swap_names([("A", "C")]))
    figures = dac_study(layout, "ABCD", "x")
    high, low = ("C", "A") if swap else ("A", "C")
    assert close(figures.group_errors[high], 100 * E)
    assert close(figures.group_errors[low], -50 * E)
    assert close(max(figures.group_errors.values()), 100 * E)
    assert close(min(figures.group_errors.values()), -50 * E)


# weights

@pytest.mark.parametrize("weights", [
    {"T1": 8, "T2": 8, "B2": 4, "B1": 2, "B0": 1},
    {"T1": 8, "B2": 4, "B1": 2, "B0": 1},
    {"A": 2, "B": 2, "C": 1},
    {"A": 1, "B": 1, "C": 1},
], ids=["two_segments", "one_segment", "one_bit", "no_bits"])
def test_weights_accepted(weights):
    dac = gradient.dac_of(weights)
    assert dac.codes == sum(weights.values()) + 1


@pytest.mark.parametrize("weights,words", [
    ({"T1": 8, "T2": 8, "B2": 4, "B0": 1}, "binary groups of 1, 2, 4, the cell has 1, 4"),
    ({"B0": 1, "B2": 4, "T2": 8, "T1": 8}, "binary groups of 1, 2, 4, the cell has 1, 4"),
    ({"T1": 8, "T2": 8, "B2": 4, "B1": 2}, "binary groups of 1, 2, 4, the cell has 2, 4"),
    ({"T1": 8, "T2": 8, "B2": 4, "B1": 2, "B0": 1, "C": 1}, "the cell has 1, 1, 2, 4"),
    ({"T1": 8, "T2": 8, "B3": 4, "B2": 4, "B1": 2, "B0": 1}, "the cell has 1, 2, 4, 4"),
    ({"T1": 8, "T2": 8}, "binary groups of 1, 2, 4, the cell has none"),
    ({"T1": 12, "T2": 12, "B3": 8, "B2": 2, "B1": 1}, "weigh 12 units, not a power of two"),
], ids=["no_2", "no_2_reversed", "no_1", "1_twice", "4_twice", "no_bits", "not_power_of_two"])
def test_weights_refused(weights, words):
    with pytest.raises(gradient.StudyError, match=words):
        gradient.dac_of(weights)


def test_array_off_the_binary_form_fails(tmp_path):
    result = run_tool(generated(SMALL), "--order", write_order(tmp_path, "AB"))
    assert_refused(result, "binary groups of 1, 2, the cell has 1")


def test_single_segment_array_passes(tmp_path):
    code, out, err = run_tool(generated("rdp_unit_array_7x9"), "--order", write_order(tmp_path, ["B5"]))
    assert code == 0, err
    figures_of(out)


# order file

@pytest.mark.parametrize("text,words", [
    ("A\nB\nC\n", "segment D missing from the order file"),
    ("A\nB\n", "segments C, D missing from the order file"),
    ("A\nB\nC\nD\nB\n", ":5: segment B is named again, first on line 2"),
    ("A\nB\nC\nD\nF\n", ":5: no group 'F' in the cell"),
    ("A\nB\nC\nD\nE\n", ":5: E is a binary group of 1, the order lists only the segments of 2"),
    ("A\nB C\nD\n", ":2: 'B C' is not one group name"),
    ("A\nB\nC\nd\n", ":4: no group 'd' in the cell"),
    ("A\nB\nC\nD # last\n", ":4: 'D # last' is not one group name"),
    ("", "the order file names no segment"),
    ("\n  \n\n", "the order file names no segment"),
], ids=["one_missing", "two_missing", "twice", "unknown", "binary", "two_words", "case", "comment",
        "empty", "blank"])
def test_order_refused(hand, tmp_path, text, words):
    order = tmp_path / "cell.order"
    order.write_text(text)
    assert_refused(run_tool(hand, "--order", order), words)


def test_order_with_blank_lines_and_spaces_passes(hand, tmp_path):
    order = tmp_path / "cell.order"
    order.write_text("\n  A\nB  \n\n\tC\r\nD\n\n")
    code, out, err = run_tool(hand, "--order", order)
    assert code == 0, err
    assert figures_of(out)["x.inl_lsb"] == pytest.approx([0, 2 * float(E)], rel=1e-5)


def test_missing_order_file_fails(hand, tmp_path):
    assert_refused(run_tool(hand, "--order", tmp_path / "none.order"), "no such order file")


def test_order_directory_fails(hand, tmp_path):
    assert_refused(run_tool(hand, "--order", tmp_path), "no such order file")


def test_random_order_file_fails(hand, tmp_path):
    order = garbled.random_bytes(tmp_path / "cell.order")
    assert_refused(run_tool(hand, "--order", order), "cannot read the order file")


def test_order_option_required(hand):
    assert_refused(run_tool(hand), "--order")


# options

@pytest.mark.parametrize("option,value", [
    ("--gm-id", "0"),
    ("--gm-id", "-6.96"),
    ("--gm-id", "nan"),
    ("--gm-id", "NaN"),
    ("--gm-id", "inf"),
    ("--gm-id", "1e400"),
    ("--gm-id", "six"),
    ("--gm-id", ""),
    ("--peak-mv", "0"),
    ("--peak-mv", "-1"),
    ("--peak-mv", "nan"),
])
def test_option_refused(hand, tmp_path, option, value):
    result = run_tool(hand, "--order", write_order(tmp_path, "ABCD"), f"{option}={value}")
    assert_refused(result, option)


# The largest unit shift is gm/Id times the peak, 1000 /V x 1 mV is all of the
# unit's current.
@pytest.mark.parametrize("gm_id,passes", [("999", True), ("1000", False)])
def test_shift_limit(hand, tmp_path, gm_id, passes):
    result = run_tool(hand, "--order", write_order(tmp_path, "ABCD"), "--gm-id", gm_id)
    if passes:
        assert result[0] == 0, result[2]
        assert figures_of(result[1])["x.inl_lsb"] == pytest.approx([0, 2 * 0.999], rel=1e-5)
    else:
        assert_refused(result, "which would fall to zero or below")


# missing and garbled layouts

def test_missing_gds_fails(tmp_path):
    result = run_tool(tmp_path / "none.gds", "--order", write_order(tmp_path, "ABCD"))
    assert_refused(result, "no such GDS file")


def test_random_gds_fails(tmp_path):
    layout = garbled.random_bytes(tmp_path / "random.gds")
    assert_refused(run_tool(layout, "--order", write_order(tmp_path, "ABCD")), "cannot read the GDS")


def test_truncated_gds_fails(tmp_path):
    layout = garbled.truncated(generated(DAC), tmp_path / "half.gds")
    assert_refused(run_tool(layout, "--order", write_order(tmp_path, SEGMENTS)), "cannot read the GDS")


def test_gds_without_cell_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    result = run_tool(tmp_path / "empty.gds", "--order", write_order(tmp_path, "ABCD"))
    assert_refused(result, "the GDS holds no cell")


def test_gds_with_two_cells_fails(hand, tmp_path):
    layout = db.Layout()
    layout.read(str(hand))
    layout.create_cell("rdp_other")
    layout.write(str(tmp_path / "two.gds"))
    result = run_tool(tmp_path / "two.gds", "--order", write_order(tmp_path, "ABCD"))
    assert_refused(result, "2 top cells")


def test_cell_without_devices_fails(tmp_path):
    result = run_tool(generated("rdp_guard_ring_w10h6"), "--order", write_order(tmp_path, "ABCD"))
    assert_refused(result, "no devices found")


def test_pair_fails(tmp_path):
    result = run_tool(generated("rdp_npn_pair_x2"), "--order", write_order(tmp_path, ["CA"]))
    assert_refused(result, "holds npn13G2 devices, the study takes an array of sg13_lv_nmos units")


def test_array_without_ring_fails(hand, tmp_path):
    layout = arrays.derive(hand, tmp_path / "gap.gds", arrays.ring_gap(5))
    result = run_tool(layout, "--order", write_order(tmp_path, "ABCD"))
    assert_refused(result, "guard ring")


def test_unresolved_drain_fails(hand, tmp_path):
    layout = arrays.derive(hand, tmp_path / "open.gds", arrays.unwire_drain((1, 1)))
    result = run_tool(layout, "--order", write_order(tmp_path, "ABCD"))
    assert_refused(result, "its net cannot be resolved")


def test_resized_unit_fails(hand, tmp_path):
    layout = arrays.derive(hand, tmp_path / "long.gds", arrays.resize_gate((1, 1), longer=5))
    result = run_tool(layout, "--order", write_order(tmp_path, "ABCD"))
    assert_refused(result, "a matched structure takes one unit size")


# generated arrays

def test_point_symmetric_array_cancels_linear_gradients(tmp_path):
    call = "rdp::unit_array rdp_unit_array_3x3_dac -rows 3 -columns 3 -groups {A 2 B 2 C 2 D 2 E 1}"
    result = run_magic(ROOT / "lib" / "rdp" / "make.tcl",
                       {"RDP_CALL": call, "RDP_CELL": "none", "RDP_OUT": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    code, out, err = run_tool(tmp_path / "rdp_unit_array_3x3_dac.gds", "--order",
                              write_order(tmp_path, "ABCD", "hand.order"))
    assert code == 0, err
    values = figures_of(out)
    for shape in ("x", "y"):
        for name in ("group_error_pct", "inl_lsb", "dnl_lsb"):
            assert values[f"{shape}.{name}"] == [0, 0]
    assert values["bowl.group_error_pct"][0] < 0 < values["bowl.group_error_pct"][1]


def test_row_order_dac_array_reproduces_cross_check(rows, tmp_path):
    code, out, err = in_process(rows, "--order", write_order(tmp_path, SEGMENTS))
    assert code == 0, err
    values = figures_of(out)
    assert values["bowl.group_error_pct"] == pytest.approx([-0.1533, 0.2629], abs=5e-5)
    assert values["bowl.inl_lsb"] == pytest.approx([-0.0877, 0.0180], abs=5e-5)
    assert values["bowl.dnl_lsb"] == pytest.approx([-0.0426, 0.0121], abs=5e-5)
    for shape in ("x", "y"):
        for name in ("group_error_pct", "inl_lsb", "dnl_lsb"):
            assert values[f"{shape}.{name}"] == [0, 0]


def test_row_order_dac_array_pitch(rows):
    _, units = gradient.read_units(rows)
    xs = sorted({unit.x for unit in units})
    ys = sorted({unit.y for unit in units})
    assert (xs[0], xs[-1], len(xs)) == (-8 * 6100, 8 * 6100, 17)
    assert (ys[0], ys[-1], len(ys)) == (-7 * 4550, 7 * 4550, 15)


# The quick model gave the group errors as differences from the mean current
# in units of the nominal unit current, -0.153 to +0.262 %. As a share of the
# mean, which the bowl sets 0.26 % below nominal, the largest is 0.263 %.
def test_quick_model_scale_explains_cross_check(rows):
    figures = dac_study(rows, SEGMENTS, "bowl")
    share = sum(figures.currents.values()) / 255
    assert round(float(share), 5) == 0.99738
    differences = [error * share for error in figures.group_errors.values()]
    assert round(float(min(differences)), 3) == -0.153
    assert round(float(max(differences)), 3) == 0.262


def test_generated_row_variant_matches_row_fill(rows, tmp_path):
    groups = " ".join(f"{name} {weight}" for name, weight in DAC_GROUPS)
    call = (f"rdp::unit_array rdp_unit_array_15x17_rows -rows 15 -columns 17 -placement rows "
            f"-groups {{{groups}}}")
    result = run_magic(ROOT / "lib" / "rdp" / "make.tcl",
                       {"RDP_CALL": call, "RDP_CELL": "none", "RDP_OUT": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    _, drawn = gradient.read_units(rows)
    _, built = gradient.read_units(tmp_path / "rdp_unit_array_15x17_rows.gds")
    assert sorted((unit.group, unit.x, unit.y) for unit in built) == \
        sorted((unit.group, unit.x, unit.y) for unit in drawn)


def test_generated_order_file_is_read():
    layout = generated(DAC)
    code, out, err = in_process(layout, "--order", layout.with_suffix(".order"))
    assert code == 0, err
    figures_of(out)
