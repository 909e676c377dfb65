import subprocess

import pytest

from conftest import ROOT, run_magic


def tcl(body):
    script = f"lappend auto_path {ROOT}/lib\npackage require rdp\n" \
             f"if {{[catch {{{body}}} message]}} {{puts \"error: $message\"; exit 1}}\nputs \"ok: $message\"\n"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)


def check_options(generator, words):
    return tcl(f"rdp::options rdp::{generator} [rdp::{generator}_spec] {{{words}}}")


def assert_rejected(result, generator, option):
    assert result.returncode == 1
    assert result.stdout.startswith(f"error: rdp::{generator}: ")
    assert option in result.stdout
    assert len(result.stdout.strip().splitlines()) == 1


RING = "-width 10 -height 6"
PAIR = "-devices 4"

rejected = [
    ("guard_ring", "-width 0.995 -height 6", "-width"),
    ("guard_ring", "-width 500.005 -height 6", "-width"),
    ("guard_ring", "-width 10 -height 0.995", "-height"),
    ("guard_ring", "-width 10 -height 500.005", "-height"),
    ("guard_ring", f"{RING} -ring 0.295", "-ring"),
    ("guard_ring", f"{RING} -ring 5.005", "-ring"),
    ("guard_ring", "-width 10.002 -height 6", "-width"),
    ("guard_ring", "-width ten -height 6", "-width"),
    ("guard_ring", "-height 6", "-width"),
    ("guard_ring", f"{RING} -depth 2", "-depth"),
    ("guard_ring", f"{RING} -ring", "-ring"),
    ("npn_pair", "-devices 3", "-devices"),
    ("npn_pair", "-devices 0", "-devices"),
    ("npn_pair", "-devices 18", "-devices"),
    ("npn_pair", "-devices 4.0", "-devices"),
    ("npn_pair", "", "-devices"),
    ("npn_pair", f"{PAIR} -emitter_length 0.895", "-emitter_length"),
    ("npn_pair", f"{PAIR} -emitter_length 0.905", "-emitter_length"),
    ("npn_pair", f"{PAIR} -dummies 0", "-dummies"),
    ("npn_pair", f"{PAIR} -dummies 5", "-dummies"),
    ("npn_pair", f"{PAIR} -ring 0.295", "-ring"),
    ("npn_pair", f"{PAIR} -emitters 2", "-emitters"),
]


@pytest.mark.parametrize("generator,words,option", rejected)
def test_option_rejected(generator, words, option):
    assert_rejected(check_options(generator, words), generator, option)


accepted = [
    ("guard_ring", "-width 1.0 -height 1.0 -ring 0.3"),
    ("guard_ring", "-width 500 -height 500 -ring 5.0"),
    ("guard_ring", "-width 10.005 -height 6"),
    ("npn_pair", "-devices 2 -dummies 1"),
    ("npn_pair", "-devices 16 -dummies 4 -emitter_length 0.9"),
]


@pytest.mark.parametrize("generator,words", accepted)
def test_option_accepted(generator, words):
    result = check_options(generator, words)
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("call", ["rdp::npn_pair -devices 4", "rdp::guard_ring {} -width 10 -height 6",
                                  "rdp::npn_pair {rdp pair} -devices 4"])
def test_cell_name_required(call):
    result = tcl(call)
    assert result.returncode == 1
    assert "cell name" in result.stdout


def run_generator(call, folder):
    return run_magic(ROOT / "lib" / "rdp" / "make.tcl",
                     {"RDP_CALL": call, "RDP_CELL": "none", "RDP_OUT": str(folder)})


@pytest.mark.parametrize("call,option", [
    ("rdp::npn_pair rdp_npn_pair_bad -devices 3", "-devices"),
    ("rdp::guard_ring rdp_guard_ring_bad -width 10.002 -height 6", "-width"),
])
def test_bad_option_writes_nothing(tmp_path, call, option):
    result = run_generator(call, tmp_path)
    assert result.returncode == 1
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("rdp::") and option in last
    assert list(tmp_path.iterdir()) == []


def test_generator_writes_both_views(tmp_path):
    result = run_generator("rdp::guard_ring rdp_guard_ring_probe -width 4 -height 3", tmp_path)
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == ["rdp_guard_ring_probe.gds", "rdp_guard_ring_probe.spice"]


def test_pair_netlist_follows_options():
    from conftest import built
    lines = built("rdp_npn_pair_x4", ".spice").read_text().splitlines()
    assert lines[0] == ".subckt rdp_npn_pair_x4 CA CB BA BB E VSS"
    devices = [line.split() for line in lines if line.startswith("X")]
    collectors = [words[1] for words in devices]
    assert collectors == ["VSS", "CA", "CB", "CB", "CA", "CA", "CB", "CB", "CA", "VSS"]


DAC_GROUPS = " ".join(f"T{k:02d} 16" for k in range(1, 16)) + " B3 8 B2 4 B1 2 B0 1"
ARRAY = "-rows 3 -columns 3 -groups {A 4 B 4 C 1}"

array_rejected = [
    ("-rows 2 -columns 3 -groups {A 4 B 2}", "-rows"),
    ("-rows 16 -columns 3 -groups {A 24 B 24}", "-rows"),
    ("-rows 3 -columns 2 -groups {A 4 B 2}", "-columns"),
    ("-rows 3 -columns 18 -groups {A 27 B 27}", "-columns"),
    (f"{ARRAY} -width 0.995", "-width"),
    (f"{ARRAY} -width 4.005", "-width"),
    (f"{ARRAY} -length 1.995", "-length"),
    (f"{ARRAY} -length 8.005", "-length"),
    ("-rows 4 -columns 4 -groups {A 15 B 1}", "-groups"),
    ("-rows 3 -columns 5 -groups {A 7 B 7 C 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 4}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 6}", "-groups"),
    ("-rows 3 -columns 3 -groups {A four B 5}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 A 5}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 8 VB 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 9}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 6 C -1}", "-groups"),
    ("-rows 3 -columns 3", "-groups"),
]


@pytest.mark.parametrize("words,option", array_rejected)
def test_array_option_rejected(words, option):
    assert_rejected(tcl(f"rdp::unit_array rdp_unit_array_bad {words}"), "unit_array", option)


@pytest.mark.parametrize("rows,columns,groups", [
    (3, 3, "A 4 B 4 C 1"),
    (4, 4, "A 8 B 8"),
    (3, 5, "A 14 B 1"),
    (15, 17, DAC_GROUPS),
])
def test_array_groups_accepted(rows, columns, groups):
    result = tcl(f"rdp::check_groups rdp::unit_array {{{groups}}} {rows} {columns}")
    assert result.returncode == 0, result.stdout


def test_dac_assignment_is_point_symmetric():
    result = tcl(f"rdp::assign_units {{{DAC_GROUPS}}} 15 17")
    owner = result.stdout.removeprefix("ok: ").split()
    assert len(owner) == 255
    assert owner[127] == "B0"
    for index, group in enumerate(owner):
        assert owner[254 - index] == group
    counts = {name: owner.count(name) for name in set(owner)}
    assert counts == {**{f"T{k:02d}": 16 for k in range(1, 16)}, "B3": 8, "B2": 4, "B1": 2, "B0": 1}
