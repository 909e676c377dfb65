import contextlib
import io
import subprocess
import sys
from pathlib import Path

import pytest

import structure_checks
from structure_checks import PYTHON, ROOT, TOOL, faults_with, structure

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import layers  # noqa: E402
import mirror_variants as mirrors  # noqa: E402
from mirror_variants import CASCODE, MIRROR  # noqa: E402


SMALL = "rdp_cascode_mirror_n3"
DAC = "rdp_dac_bias"
SPLIT = "rdp_iref_split"
LARGE = "rdp_cascode_mirror_p48"
MIRRORS = [SMALL, DAC, SPLIT, LARGE]
PMOS = [SPLIT, LARGE]
ROWS = pytest.mark.parametrize("row", [MIRROR, CASCODE], ids=["mirror_row", "cascode_row"])


def generated(cell):
    path = structure_checks.generated(cell)
    if not path.with_suffix(".spice").is_file():
        pytest.fail(f"{path.with_suffix('.spice')} is missing, run make to build the primitive cells first")
    return path


def check(*args):
    return structure_checks.check("--mirror", *args)


def derive(tmp_path, cell, *operations, netlist=mirrors.keep):
    return mirrors.derive(generated(cell), tmp_path / f"{cell}.gds", *operations, netlist=netlist)


# The netlist lines, as name, drain, model and whether all four nets are one.
def netlist(cell):
    found = []
    for line in generated(cell).with_suffix(".spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found.append((words[0], words[1], words[5], len(set(words[1:5])) == 1))
    return found


def drain(cell, name):
    return next(net for line, net, _, _ in netlist(cell) if line == name)


def model(cell, row):
    return next(kind for line, _, kind, _ in netlist(cell) if line == ("XR1" if row == MIRROR else "XRC1"))


def summary(cell):
    lines = netlist(cell)
    kinds = "/".join(sorted({kind for _, _, kind, _ in lines}))
    dummies = sum(1 for *_, dummy in lines if dummy)
    groups = len({(kind, net) for _, net, kind, dummy in lines if not dummy})
    return (f"{len(lines)} {kinds} in 2 rows, {dummies} dummies, {groups} groups, "
            f"worst centroid offset 0 nm")


def heights(cell):
    result, = structure.check_file(generated(cell), mirror=True)
    return [structure.um(structure.mean(d.y for d in row), result.dbu)
            for row in structure.rows_of(result.devices)]


def columns(cell, group):
    return [column for column, name in enumerate(mirrors.order(generated(cell))) if name == group]


# generated cells

@pytest.mark.parametrize("cell", MIRRORS)
def test_generated_mirror_passes(cell):
    code, lines = check(generated(cell))
    assert code == 0, lines
    assert lines == [f"PASS {cell} ({generated(cell)}): {summary(cell)}"]


def test_command_line_checks_every_mirror(tmp_path):
    paths = [str(generated(cell)) for cell in MIRRORS]
    run = subprocess.run([PYTHON, str(TOOL), "--mirror", *paths], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [line[:4] for line in run.stdout.splitlines()] == ["PASS"] * 4

    run = subprocess.run([PYTHON, str(TOOL), "--mirror", *paths, str(tmp_path / "absent.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert [line[:4] for line in run.stdout.splitlines() if line[:4] in ("PASS", "FAIL")] == \
        ["PASS"] * 4 + ["FAIL"]


# Taken as one matched structure, the two rows of a mirror lie on no common
# centroid.
def test_mirror_checked_as_pair_fails():
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = structure.main([str(generated(SMALL))])
    assert code == 1
    assert faults_with(output.getvalue().splitlines(), "off the common centroid")


# device kinds

@pytest.mark.parametrize("cell", MIRRORS)
def test_rows_hold_the_netlist_devices(cell):
    result, = structure.check_file(generated(cell), mirror=True)
    rows = structure.rows_of(result.devices)
    assert [{d.kind for d in row} for row in rows] == [{model(cell, MIRROR)}, {model(cell, CASCODE)}]


# Without ThickGateOx the cascodes are lv devices, which the netlist does not
# list.
@pytest.mark.parametrize("cell,thin", [(DAC, "sg13_lv_nmos"), (SPLIT, "sg13_lv_pmos")])
def test_cascode_row_without_thick_oxide_fails(tmp_path, cell, thin):
    places = [(CASCODE, column) for column in range(len(mirrors.order(generated(cell))))]
    layout = derive(tmp_path, cell, mirrors.remove_thick_oxide(places))
    code, lines = check(layout)
    assert code == 1
    fingers = len(columns(cell, "R"))
    assert faults_with(lines, f"drain net IN: {fingers} {thin} in the layout, 0 in the netlist")
    assert faults_with(lines, f"drain net IN: 0 {model(cell, CASCODE)} in the layout, "
                       f"{fingers} in the netlist")


@pytest.mark.parametrize("cell,thin", [(DAC, "sg13_lv_nmos"), (SPLIT, "sg13_lv_pmos")])
def test_one_cascode_without_thick_oxide_fails(tmp_path, cell, thin):
    layout = derive(tmp_path, cell, mirrors.remove_thick_oxide([(CASCODE, columns(cell, "R")[0])]))
    code, lines = check(layout)
    assert code == 1
    total = len(mirrors.order(generated(cell)))
    assert faults_with(lines, f"the row at y = {heights(cell)[CASCODE]} um holds {total - 1} "
                       f"{model(cell, CASCODE)} and 1 {thin}, a mirror row takes one kind of device")


# rings

@pytest.mark.parametrize("cell", MIRRORS)
def test_opened_guard_ring_fails(tmp_path, cell):
    layout = derive(tmp_path, cell, mirrors.open_ring("guard", 5))
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  {cell}: no closed guard ring on Metal1 encloses all {len(netlist(cell))} "
                         f"devices",
                         f"  {cell}: dummies and centroids not checked without a guard ring"]


@pytest.mark.parametrize("cell", PMOS)
def test_opened_well_tap_ring_fails(tmp_path, cell):
    layout = derive(tmp_path, cell, mirrors.open_ring("well", 5))
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  {cell}: no closed well-tap ring on Metal1 encloses all {len(netlist(cell))} "
                         f"devices in the n-well",
                         f"  {cell}: dummies and centroids not checked without a well-tap ring"]


@pytest.mark.parametrize("cell", PMOS)
def test_gap_in_well_tap_activ_fails(tmp_path, cell):
    layout = derive(tmp_path, cell, mirrors.open_ring("well", 500, layers.ACTIV))
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, "the well-tap ring's Metal1 is closed but the n+ Activ under it is open")


# dummies

@ROWS
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("cell", MIRRORS)
def test_missing_dummy_fails(tmp_path, cell, side, row):
    order = mirrors.order(generated(cell))
    end = 0 if side == "left" else len(order) - 1
    layout = derive(tmp_path, cell, mirrors.remove_finger((row, end)))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "no dummy at")
    assert len(found) == 1, lines
    assert f"no dummy at the {side} end of the row at y = {heights(cell)[row]} um" in found[0]
    assert faults_with(lines, f"centroids of the row at y = {heights(cell)[row]} um not checked")


# A floating gate with its contacts kept is a Metal1 island of its own net.
# Without them it reaches no Metal1 at all.
@ROWS
@pytest.mark.parametrize("contacts,fault", [(True, "a dummy must be tied off whole"),
                                            (False, "its gate does not reach Metal1")],
                         ids=["island", "no_contacts"])
@pytest.mark.parametrize("cell", [SMALL, DAC, SPLIT])
def test_dummy_with_floating_gate_fails(tmp_path, cell, contacts, fault, row):
    end = 0 if row == MIRROR else len(mirrors.order(generated(cell))) - 1
    layout = derive(tmp_path, cell, mirrors.float_gate((row, end), contacts))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, fault)
    assert len(found) == 1, lines
    if contacts:
        rail = "VSS" if cell not in PMOS else "VDD"
        assert f"has its drain on {rail} but its gate on the unnamed net" in found[0]


@ROWS
@pytest.mark.parametrize("shift,passes", [(10, False), (5, True)])
@pytest.mark.parametrize("cell", [SMALL, SPLIT])
def test_dummy_place_limit(tmp_path, cell, shift, passes, row):
    layout = derive(tmp_path, cell, mirrors.move_fingers([(row, 0)], -shift, 0))
    code, lines = check(layout)
    assert (code == 0) == passes, lines
    if not passes:
        assert len(faults_with(lines, "which leaves it 10 nm off its place, limit 5 nm")) == 1, lines
        assert not faults_with(lines, "centroid"), lines


# centroids

SHIFTS = {"x": (1, 0), "y": (0, -1)}


# One finger of the reference moves by its group's size times the offset, so
# that the group's centroid moves by the offset itself.
@ROWS
@pytest.mark.parametrize("axis", SHIFTS)
@pytest.mark.parametrize("offset,passes", [(10, False), (5, True)])
@pytest.mark.parametrize("cell", MIRRORS)
def test_reference_finger_off(tmp_path, cell, offset, passes, axis, row):
    fingers = columns(cell, "R")
    dx, dy = SHIFTS[axis]
    move = offset * len(fingers)
    layout = derive(tmp_path, cell, mirrors.move_fingers([(row, fingers[0])], dx * move, dy * move))
    code, lines = check(layout)
    assert (code == 0) == passes, lines
    if passes:
        assert lines[0].endswith("worst centroid offset 5 nm")
        return
    found = faults_with(lines, "centroid")
    assert len(found) == 1, lines
    net = drain(cell, "XR1" if row == MIRROR else "XRC1")
    devices = f"{len(fingers)} device{'s' if len(fingers) > 1 else ''}"
    assert f"group on drain net {net} ({devices}): centroid 10 nm off" in found[0]
    sign = "+" if dx + dy > 0 else "-"
    assert f"{axis} {sign}10 nm" in found[0]


@ROWS
@pytest.mark.parametrize("offset,passes", [(10, False), (5, True)])
@pytest.mark.parametrize("cell", [DAC, SPLIT, LARGE])
def test_output_group_off(tmp_path, cell, offset, passes, row):
    places = [(row, column) for column in columns(cell, "A")]
    layout = derive(tmp_path, cell, mirrors.move_fingers(places, offset, 0))
    code, lines = check(layout)
    assert (code == 0) == passes, lines
    if not passes:
        net = drain(cell, "XA1" if row == MIRROR else "XAC1")
        assert faults_with(lines, f"group on drain net {net} ({len(places)} devices): centroid 10 nm off")


# sizes

@ROWS
@pytest.mark.parametrize("cell", [SMALL, SPLIT])
def test_longer_gate_fails(tmp_path, cell, row):
    layout = derive(tmp_path, cell, mirrors.lengthen_gate((row, columns(cell, "A")[0]), 10))
    code, lines = check(layout)
    assert code == 1
    assert len(faults_with(lines, "a matched structure takes one unit size")) == 1, lines


# The node under the cascode and its output become one net, so both sides of
# the cascode lie one channel from the rail.
@pytest.mark.parametrize("cell", [SMALL, SPLIT])
def test_cascode_shorted_across_fails(tmp_path, cell):
    column = columns(cell, "A")[0]
    layout = derive(tmp_path, cell, mirrors.short_cascode(column))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, "1 channel from")
    assert len(found) == 1 and "its drain cannot be resolved" in found[0], lines


# counts against the netlist

# The netlist lists one finger more than the layout draws, in the reference
# or in an output, so that group of the layout is one finger short.
@ROWS
@pytest.mark.parametrize("group", ["R", "A"], ids=["reference_short", "output_short"])
@pytest.mark.parametrize("cell", MIRRORS)
def test_group_one_finger_short_fails(tmp_path, cell, group, row):
    layout = derive(tmp_path, cell, netlist=mirrors.add_finger(group, row))
    code, lines = check(layout)
    assert code == 1
    net = drain(cell, f"X{group}{'C' if row == CASCODE else ''}1")
    fingers = len(columns(cell, group))
    assert lines[1:] == [f"  {cell}: drain net {net}: {fingers} {model(cell, row)} in the layout, "
                         f"{fingers + 1} in the netlist {cell}.spice"]


# The layout draws one reference finger as an output finger, or the other way
# round, with its cascode.
@pytest.mark.parametrize("moved,into", [("R", "A"), ("A", "R")])
def test_layout_finger_in_the_other_group_fails(tmp_path, moved, into):
    cell = SPLIT
    column = columns(cell, moved)[0]
    layout = derive(tmp_path, cell, mirrors.regroup({column: columns(cell, into)[0]}))
    code, lines = check(layout)
    assert code == 1
    for row in (MIRROR, CASCODE):
        suffix = "C" if row == CASCODE else ""
        for group, change in ((moved, -1), (into, 1)):
            net = drain(cell, f"X{group}{suffix}1")
            fingers = len(columns(cell, group))
            assert faults_with(lines, f"drain net {net}: {fingers + change} sg13_hv_pmos in the layout, "
                               f"{fingers} in the netlist"), lines


# The small mirror draws D A R A D in each row for a ratio of 2. Its netlist
# says 2 to 1 instead, or its layout is regrouped to D R A R D against the
# netlist's 1 to 2.
@pytest.mark.parametrize("side", ["netlist", "layout"], ids=["netlist_2_to_1", "layout_2_to_1"])
def test_ratio_in_other_order_fails(tmp_path, side):
    if side == "netlist":
        layout = derive(tmp_path, SMALL, netlist=mirrors.regroup_netlist(["A2"], "R"))
        layout_counts, netlist_counts = (1, 2), (2, 1)
    else:
        layout = derive(tmp_path, SMALL, mirrors.regroup({1: 2, 3: 2, 2: 1}))
        layout_counts, netlist_counts = (2, 1), (1, 2)
    code, lines = check(layout)
    assert code == 1
    expected = []
    for net, index in (("IN", 0), ("N1", 1), ("OUT1", 1), ("VB", 0)):
        expected.append(f"  {SMALL}: drain net {net}: {layout_counts[index]} sg13_lv_nmos in the layout, "
                        f"{netlist_counts[index]} in the netlist {SMALL}.spice")
    assert lines[1:] == expected


# The split mirror draws its outputs at ratio 1, and its netlist moves one
# output finger to the other output, each way round.
@pytest.mark.parametrize("moved,into", [("A", "B"), ("B", "A")])
def test_output_ratio_fails(tmp_path, moved, into):
    layout = derive(tmp_path, SPLIT, netlist=mirrors.regroup_netlist([f"{moved}1"], into))
    code, lines = check(layout)
    assert code == 1
    nets = {"A": ("N1", "OUT1"), "B": ("N2", "OUT2")}
    expected = []
    for group, change in ((moved, -1), (into, 1)):
        fingers = len(columns(SPLIT, group))
        for net in nets[group]:
            expected.append(f"  {SPLIT}: drain net {net}: {fingers} sg13_hv_pmos in the layout, "
                            f"{fingers + change} in the netlist {SPLIT}.spice")
    assert sorted(lines[1:]) == sorted(expected)


# Without the output labels, the nodes under the two cascodes join their
# devices to the same labelled nets and cannot be told apart.
def test_unlabelled_outputs_fail(tmp_path):
    layout = derive(tmp_path, SPLIT, mirrors.remove_labels({"OUT1", "OUT2"}))
    code, lines = check(layout)
    assert code == 1
    for nets in ("N1, N2", "OUT1, OUT2"):
        found = faults_with(lines, f"as 2 nets of the netlist do ({nets}), its count cannot be checked")
        assert len(found) == 2, lines


def test_unlabelled_output_of_one_output_mirror_passes(tmp_path):
    layout = derive(tmp_path, SMALL, mirrors.remove_labels({"OUT1"}))
    code, lines = check(layout)
    assert code == 0, lines


# netlist input

@pytest.mark.parametrize("cell", MIRRORS)
def test_missing_netlist_fails(tmp_path, cell):
    layout = derive(tmp_path, cell, netlist=None)
    code, lines = check(layout)
    assert code == 1
    assert faults_with(lines, f"no netlist {cell}.spice beside the GDS, the group counts cannot be checked")


# The line edited is the third device line, whose gate goes missing or whose
# model takes another name. A netlist cut inside a length leaves its last line
# garbled, which is reported before the missing end.
def garbled_fault(cell, kind):
    text = generated(cell).with_suffix(".spice").read_text()
    cut = mirrors.garble("truncated")(text).splitlines()
    name, *_, last = cut[-1].split()
    if kind == "truncated" and last.startswith(("w=", "l=")) and not last.endswith("u"):
        return (f"the netlist {cell}.spice is garbled at line {len(cut)}: {name} has {last} where a "
                f"length in um with the suffix u is expected")
    line = mirrors.device_lines(text)[2]
    number = text.splitlines().index(line) + 1
    words = line.split()
    width = next(word for word in words if word.startswith("w="))[:-1]
    netlist = f"the netlist {cell}.spice"
    return {
        "random": f"{netlist} cannot be read (UnicodeDecodeError)",
        "truncated": f"{netlist} ends inside subcircuit {cell}, it is cut short",
        "missing_net": f"{netlist} is garbled at line {number}: {words[0]} has '{words[6]}' where a "
                       f"MOS model is expected",
        "renamed": f"{netlist} holds no subcircuit {cell}",
        "model": f"{netlist} is garbled at line {number}: {words[0]} has "
                 f"'{words[5].replace('sg13_', 'sg13g2_')}' where a MOS model is expected",
        "missing_length": f"{netlist} is garbled at line {number}: {words[0]} has no l",
        "bare_width": f"{netlist} is garbled at line {number}: {words[0]} has {width} where a "
                      f"length in um with the suffix u is expected",
        "two_fingers": f"{netlist} is garbled at line {number}: {words[0]} has ng=2, the check "
                       f"takes one finger a line",
    }[kind]


@pytest.mark.parametrize("kind", ["random", "truncated", "missing_net", "renamed", "model",
                                  "missing_length", "bare_width", "two_fingers"])
@pytest.mark.parametrize("cell", [SMALL, SPLIT])
def test_garbled_netlist_fails(tmp_path, cell, kind):
    layout = derive(tmp_path, cell, netlist=mirrors.garble(kind))
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  {cell}: {garbled_fault(cell, kind)}"]


def test_netlist_with_comments_and_continuations_passes(tmp_path):
    def edit(text):
        lines = text.splitlines()
        lines.insert(1, "* fingers in column order")
        first = lines[2].split(" ", 5)
        lines[2] = " ".join(first[:5]) + "\n+ " + first[5]
        return "\n".join(lines) + "\n"
    layout = derive(tmp_path, SMALL, netlist=edit)
    code, lines = check(layout)
    assert code == 0, lines


# sizes and gates against the netlist

# Every finger of the row, dummies included, is drawn longer, so the row
# agrees with itself and only the netlist shows the difference.
@ROWS
@pytest.mark.parametrize("grow,passes", [(10, False), (5, True)])
def test_row_longer_than_netlist(tmp_path, grow, passes, row):
    places = [(row, column) for column in range(len(mirrors.order(generated(SMALL))))]
    layout = derive(tmp_path, SMALL, *(mirrors.lengthen_gate(place, grow) for place in places))
    code, lines = check(layout)
    assert (code == 0) == passes, lines
    if passes:
        return
    drains = "N1, VB and VSS" if row == MIRROR else "IN, OUT1 and VSS"
    assert lines[1:] == [f"  {SMALL}: 5 sg13_lv_nmos with drains on {drains} are drawn W 0.5 um and "
                         f"L 0.51 um, the netlist {SMALL}.spice gives W 0.5 um and L 0.5 um, limit 5 nm"]


def test_one_finger_longer_than_netlist_fails(tmp_path):
    column = columns(SPLIT, "A")[0]
    layout = derive(tmp_path, SPLIT, mirrors.lengthen_gate((CASCODE, column), 10))
    code, lines = check(layout)
    assert code == 1
    found = faults_with(lines, f"the netlist {SPLIT}.spice gives W 10 um and L 0.5 um, limit 5 nm")
    assert len(found) == 1 and "with its drain on OUT1 is drawn W 10 um and L 0.51 um" in found[0], lines


# The netlist gives another length to the whole cascode row, the layout kept.
# Its dummies share drain net VSS with those of the mirror row and so match
# their length, and the row's own size check holds them to the cascodes.
def test_netlist_longer_than_row_fails(tmp_path):
    def edit(text):
        return "\n".join(line.replace("l=0.5u", "l=0.51u") if line.startswith("X") and "C" in
                         line.split()[0] else line for line in text.splitlines()) + "\n"
    layout = derive(tmp_path, SMALL, netlist=edit)
    code, lines = check(layout)
    assert code == 1
    assert lines[1:] == [f"  {SMALL}: 3 sg13_lv_nmos with drains on IN and OUT1 are drawn W 0.5 um "
                         f"and L 0.5 um, the netlist {SMALL}.spice gives W 0.5 um and L 0.51 um, "
                         f"limit 5 nm"]


# The mirror row's gate rail lands on the IN track in place of VB. VB still
# carries the reference drains and the cascode sources, so only the gates
# differ from the netlist.
def test_mirror_gates_on_wrong_net_fails(tmp_path):
    layout = derive(tmp_path, DAC, mirrors.retie_gate_rail(MIRROR, "IN"))
    code, lines = check(layout)
    assert code == 1
    fingers = len(columns(DAC, "R")) + len(columns(DAC, "A"))
    assert lines[1:] == [f"  {DAC}: {fingers} sg13_lv_nmos with drains on N1 and VB have their gates "
                         f"on IN, the netlist {DAC}.spice puts them on VB"]


# One cascode gate is left on a Metal1 island of its own, the rail bridged
# over it.
def test_cascode_gate_cut_off_fails(tmp_path):
    column = columns(SPLIT, "A")[0]
    layout = derive(tmp_path, SPLIT, mirrors.cut_gate((CASCODE, column)))
    code, lines = check(layout)
    assert code == 1
    assert len(lines) == 2, lines
    assert lines[1].startswith(f"  {SPLIT}: the sg13_hv_pmos at ")
    assert "with its drain on OUT1 has its gate on the unnamed net at " in lines[1]
    assert lines[1].endswith(f"the netlist {SPLIT}.spice puts it on IN")


# The bridge without the slots keeps every gate on its rail.
def test_gate_rail_bridged_passes(tmp_path):
    column = columns(SPLIT, "A")[0]
    layout = derive(tmp_path, SPLIT, mirrors.cut_gate((CASCODE, column), slotted=False))
    code, lines = check(layout)
    assert code == 0, lines
