import re
import subprocess

import pytest

from conftest import ROOT, built

ARRAY = "rdp_unit_array_15x17"
CELLS = ROOT / "lib" / "rdp" / "cells.tcl"
DESIGN = ROOT / "design" / "dac8"
BENCHES = ROOT / "benches" / "dac"


# group list of a cell in the size list

def group_list(line):
    found = re.findall(r"-groups \{([^{}]*)\}", line)
    if len(found) != 1:
        raise ValueError(f"no single -groups list in '{line[:80]}'")
    words = found[0].split()
    if len(words) < 4 or len(words) % 2 or not all(re.fullmatch(r"[1-9]\d*", word) for word in words[1::2]):
        raise ValueError(f"-groups {{{found[0]}}} is not a list of names and weights")
    return [(name, int(weight)) for name, weight in zip(words[::2], words[1::2])]


def cell_groups(cell=ARRAY, text=None):
    text = CELLS.read_text() if text is None else text
    lines = [line for line in text.splitlines() if line.split()[:2] == ["cell", cell]]
    if len(lines) != 1:
        raise ValueError(f"the size list holds {cell} {len(lines)} times")
    return group_list(lines[0])


def segments():
    groups = cell_groups()
    largest = max(weight for _, weight in groups)
    return ([name for name, weight in groups if weight == largest],
            [name for name, weight in groups if weight < largest])


def checked(names):
    thermometer = segments()[0]
    if sorted(names) != sorted(thermometer):
        raise ValueError(f"{' '.join(names)} is not every thermometer segment once")
    return names


# the generator's order, one name a line

def built_order(text=None):
    text = built(ARRAY, ".order").read_text() if text is None else text
    return checked(text.splitlines())


# copies

def netlist_order(text):
    lines = {}
    for line, segment in re.findall(r"^Xout_\w+ N(\d\d) OFF_(\w+) VDDD VSS rdp_dec_out$", text, re.M):
        if int(line) in lines:
            raise ValueError(f"two line drivers take N{line}")
        lines[int(line)] = segment
    if sorted(lines) != list(range(1, len(segments()[0]) + 1)):
        raise ValueError(f"line drivers take lines {sorted(lines)}")
    return checked([lines[line] for line in sorted(lines)])


def bench_orders(text):
    thermometer, binary = segments()
    lists = [line.upper().split() for line in re.findall(r"^foreach segment (.+)$", text, re.M)]
    if len(lists) != 2:
        raise ValueError(f"{len(lists)} segment loops, the bench has two")
    for names in lists:
        if names[len(thermometer):] != binary:
            raise ValueError(f"a segment loop ends in {' '.join(names[len(thermometer):])}")
    return [checked(names[:len(thermometer)]) for names in lists]


def threshold_order(text):
    found = re.findall(r"^Bon_(t\d\d) on_\1 0 v = thermometer\(v\(code\), ([\d.]+)\)$", text, re.M)
    thresholds = {float(threshold): segment.upper() for segment, threshold in found}
    steps = [16 * line - 0.5 for line in range(1, len(segments()[0]) + 1)]
    if len(found) != len(steps) or sorted(thresholds) != steps:
        raise ValueError(f"thresholds {[threshold for _, threshold in found]}")
    return checked([thresholds[step] for step in steps])


def comment_order(text):
    found = re.findall(r"^\* thermometer switching order of the array, first to last, for the decoder\n"
                       r"\* (.+)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} order comments")
    return checked(found[0].split())


def sentence_order(text):
    found = re.findall(r"The thermometer segments switch in the array's order, `([^`]+)`", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} order sentences")
    return checked(found[0].split())


def table_order(text):
    rows = re.findall(r"^\| (\d+) \| `(T\d\d)` \|", text, re.M)
    if [int(line) for line, _ in rows] != list(range(1, len(segments()[0]) + 1)):
        raise ValueError(f"line table rows {[line for line, _ in rows]}")
    return checked([segment for _, segment in rows])


# Each side of a segment takes the shifts of its group.
def sweep_groups(text):
    thermometer, binary = segments()
    groups = {}
    for side, segment, group in re.findall(r"^Bshift_([pn])_(\w+) b\1_\2 s\1_\2 v = (?:\{sides\} \* )?\{(\w+)\} \*",
                                           text, re.M):
        groups.setdefault(segment.upper(), {})[side] = group
    if sorted(groups) != sorted(thermometer + binary) or any(len(set(sides.values())) != 1 or len(sides) != 2
                                                              for sides in groups.values()):
        raise ValueError(f"shift groups {groups}")
    return {segment: sides["p"] for segment, sides in groups.items()}


# The carry bench times each thermometer segment at its own carry together
# with the binary ones.
def carry_order(text):
    thermometer, binary = segments()
    lists = [line.upper().split() for line in re.findall(r"^\s*foreach segment (.+)$", text, re.M)]
    partners = [line.upper().split() for line in
                re.findall(r"^\s*foreach crossing_segment \$segment (.+)$", text, re.M)]
    if len(lists) != 1 or partners != [binary]:
        raise ValueError(f"{len(lists)} segment loops and crossing loops {partners}")
    return checked(lists[0])


# The settle bench times the midscale segment with the binary ones and watches
# the other thermometer segments as held. Any other segment loop takes every
# segment.
def settle_midscale(text):
    thermometer, binary = segments()
    lists = [line.upper().split() for line in re.findall(r"^\s*foreach segment (.+)$", text, re.M)]
    switching = [names for names in lists if names[1:] == binary]
    held = [names for names in lists if len(names) == len(thermometer) - 1]
    if len(switching) != 1 or len(held) != 1:
        raise ValueError(f"{len(switching)} midscale loops and {len(held)} held loops")
    for names in lists:
        if names not in switching + held and sorted(names) != sorted(thermometer + binary):
            raise ValueError(f"a segment loop takes {' '.join(names)}")
    if not set(switching[0][:1] + held[0]) <= set(thermometer):
        raise ValueError(f"unknown segments in {' '.join(switching[0] + held[0])}")
    return switching[0][0], sorted(held[0])


def midscale(order):
    return order[len(order) // 2]


def sweep_groups_of(order):
    groups = {segment: "binary" for segment in segments()[1]}
    for place, segment in enumerate(order):
        groups[segment] = "early" if place < len(order) // 2 else "middle" if segment == midscale(order) else "late"
    return groups


COPIES = {
    "decoder netlist": (DESIGN / "rdp_dac8_decoder.spice", netlist_order, lambda order: order),
    "decoder bench": (BENCHES / "decoder.sp", bench_orders, lambda order: [order, order]),
    "core drive": (BENCHES / "core_drive.sp", threshold_order, lambda order: order),
    "core netlist": (DESIGN / "rdp_dac8_core.spice", comment_order, lambda order: order),
    "core record": (DESIGN / "core.md", sentence_order, lambda order: order),
    "decoder record": (DESIGN / "decoder.md", table_order, lambda order: order),
    "levels sweep": (BENCHES / "levels_sweep.sp", sweep_groups, sweep_groups_of),
    "settle bench": (BENCHES / "settle.sp", settle_midscale,
                     lambda order: (midscale(order), sorted(set(order) - {midscale(order)}))),
    "carry bench": (BENCHES / "carry.sp", carry_order, lambda order: order),
}


# Two names trade places wherever they stand, in either case.
def swapped(text, first, second):
    trade = {first.lower(): second.lower(), second.lower(): first.lower(),
             first.upper(): second.upper(), second.upper(): first.upper()}
    return re.sub(r"(?<![A-Za-z0-9])(" + "|".join(trade) + r")(?![0-9])", lambda match: trade[match[1]], text)


def renamed(text, name, new):
    return re.sub(r"(?<![A-Za-z0-9])" + name + r"(?![0-9])",
                  lambda match: new.lower() if match[0].islower() else new.upper(), text, flags=re.I)


# the switching order

def test_built_order_names_every_segment_once():
    order = built_order()
    assert len(order) == len(set(order)) == 15


@pytest.mark.parametrize("text", ["", "T02\nT01\n", "T02\n" * 15,
                                  "".join(f"T{line:02d}\n" for line in range(1, 15)),
                                  "".join(f"T{line:02d}\n" for line in range(1, 16)).replace("T08\n", "T08\n\n")])
def test_garbled_order_file_fails(text):
    with pytest.raises(ValueError):
        built_order(text)


@pytest.mark.parametrize("copy", COPIES)
def test_copy_follows_the_built_order(copy):
    path, read, expected = COPIES[copy]
    assert read(path.read_text()) == expected(built_order())


# The first, the midscale and the last segment trade places in turn.
@pytest.mark.parametrize("places", [(0, 7), (7, 14)])
@pytest.mark.parametrize("copy", COPIES)
def test_copy_with_two_segments_swapped_fails(copy, places):
    path, read, expected = COPIES[copy]
    order = built_order()
    text = swapped(path.read_text(), order[places[0]], order[places[1]])
    assert read(text) != expected(order)


@pytest.mark.parametrize("copy", COPIES)
def test_missing_or_garbled_copy_fails(copy):
    path, read, _ = COPIES[copy]
    with pytest.raises(ValueError):
        read("")
    with pytest.raises(ValueError):
        read(renamed(path.read_text(), built_order()[0], "T16"))


# A loop that leaves out one segment, the first or the last it names
LOOPS = {"carry bench": r"^(\s*foreach crossing_segment \$segment )(.+)$",
         "settle bench": r"^(\s*foreach segment )(t01 .* b0)$"}


@pytest.mark.parametrize("place", [0, -1])
@pytest.mark.parametrize("copy", LOOPS)
def test_copy_with_a_segment_left_out_of_a_loop_fails(copy, place):
    path, read, expected = COPIES[copy]
    text = path.read_text()
    found = re.findall(LOOPS[copy], text, re.M)
    assert len(found) == 1
    names = found[0][1].split()
    del names[place]
    planted = text.replace("".join(found[0]), found[0][0] + " ".join(names))
    assert read(text) == expected(built_order())
    with pytest.raises(ValueError):
        read(planted)


# order lists in other tests
def order_lists():
    import test_dac_decoder
    import test_dac_settle
    return (" ".join(test_dac_decoder.SEGMENTS), " ".join(test_dac_decoder.MIDSCALE),
            " ".join(test_dac_settle.SWITCHING))


def order_lists_of(order):
    order = [segment.lower() for segment in order]
    binary = [segment.lower() for segment in segments()[1]]
    return " ".join(order + binary), " ".join([midscale(order)] + binary), " ".join([midscale(order)] + binary)


def test_order_lists_in_tests_follow_the_built_order():
    assert order_lists() == order_lists_of(built_order())


@pytest.mark.parametrize("places", [(0, 7), (7, 14)])
def test_order_lists_in_tests_with_two_segments_swapped_fail(places):
    order = built_order()
    for text, expected in zip(order_lists(), order_lists_of(order)):
        assert swapped(text, order[places[0]], order[places[1]]) != expected


# the group list

def test_dac_group_list_is_read_from_the_size_list():
    groups = cell_groups()
    assert sum(weight for _, weight in groups) == 15 * 17
    assert segments() == ([f"T{line:02d}" for line in range(1, 16)], ["B3", "B2", "B1", "B0"])


@pytest.mark.parametrize("text", ["", f"cell {ARRAY} rdp::unit_array -rows 15 -columns 17\n",
                                  f"cell {ARRAY} rdp::unit_array -groups {{T01 16 T02}}\n",
                                  f"cell {ARRAY} rdp::unit_array -groups {{T01 16 T02 1.0}}\n",
                                  f"cell {ARRAY} -groups {{A 4 B 4 C 1}}\ncell {ARRAY} -groups {{A 4 B 4 C 1}}\n"])
def test_garbled_size_list_fails(text):
    with pytest.raises(ValueError):
        cell_groups(text=text)


def gradient_recipe():
    run = subprocess.run(["make", "-n", "gradient"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


def makefile_groups(recipe):
    calls = [line for line in recipe.splitlines() if "RDP_CALL=" in line and f"{ARRAY}_rows" in line]
    if len(calls) != 1:
        raise ValueError(f"{len(calls)} calls of the row-fill variant")
    return group_list(calls[0])


def test_makefile_takes_the_group_list_from_the_size_list():
    assert makefile_groups(gradient_recipe()) == cell_groups()


@pytest.mark.parametrize("first, second", [("T02", "T09"), ("B3", "B0")])
def test_makefile_with_two_groups_swapped_fails(first, second):
    assert makefile_groups(swapped(gradient_recipe(), first, second)) != cell_groups()


def test_makefile_without_the_call_fails():
    recipe = gradient_recipe()
    with pytest.raises(ValueError):
        makefile_groups("\n".join(line for line in recipe.splitlines() if "RDP_CALL=" not in line))
    with pytest.raises(ValueError):
        makefile_groups(recipe.replace("-groups {", "-groups {T16 "))


def group_lists():
    import test_generators
    import test_gradient
    return test_generators.DAC_GROUPS, " ".join(f"{name} {weight}" for name, weight in test_gradient.DAC_GROUPS)


def test_test_lists_take_the_group_list_from_the_size_list():
    text = " ".join(f"{name} {weight}" for name, weight in cell_groups())
    assert group_lists() == (text, text)


@pytest.mark.parametrize("first, second", [("T02", "T09"), ("B3", "B0")])
def test_test_lists_with_two_groups_swapped_fail(first, second):
    text = " ".join(f"{name} {weight}" for name, weight in cell_groups())
    for planted in (swapped(group_lists()[0], first, second), swapped(group_lists()[1], first, second)):
        assert planted != text
