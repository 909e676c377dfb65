import os
import subprocess

import pytest

from conftest import ROOT, run_magic
from test_switching_order import cell_groups


def tcl(body, env=None):
    script = f"lappend auto_path {ROOT}/lib\npackage require rdp\n" \
             f"if {{[catch {{{body}}} message]}} {{puts \"error: $message\"; exit 1}}\nputs \"ok: $message\"\n"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60, env=env)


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
    ("guard_ring", "-width 010 -height 6", "-width"),
    ("guard_ring", "-width 0x10 -height 6", "-width"),
    ("guard_ring", "-width 0o7 -height 6", "-width"),
    ("guard_ring", "-width 1e400 -height 6", "-width"),
    ("guard_ring", "-width -1e400 -height 6", "-width"),
    ("guard_ring", "-width 1e-400 -height 6", "-width"),
    ("guard_ring", "-width NaN -height 6", "-width"),
    ("guard_ring", "-width Inf -height 6", "-width"),
    ("guard_ring", "-width -Inf -height 6", "-width"),
    ("guard_ring", "-width {10 } -height 6", "-width"),
    ("guard_ring", "-width 10 -height 6e", "-height"),
    ("guard_ring", f"{RING} -ring .6", "-ring"),
    ("guard_ring", "-height 6", "-width"),
    ("guard_ring", f"{RING} -depth 2", "-depth"),
    ("guard_ring", f"{RING} -ring", "-ring"),
    ("npn_pair", "-devices 3", "-devices"),
    ("npn_pair", "-devices 0", "-devices"),
    ("npn_pair", "-devices 18", "-devices"),
    ("npn_pair", "-devices 4.0", "-devices"),
    ("npn_pair", "-devices 010", "-devices"),
    ("npn_pair", "-devices 0x10", "-devices"),
    ("npn_pair", "-devices 0o7", "-devices"),
    ("npn_pair", "-devices 0b100", "-devices"),
    ("npn_pair", "-devices 4e0", "-devices"),
    ("npn_pair", "-devices 1e400", "-devices"),
    ("npn_pair", "-devices NaN", "-devices"),
    ("npn_pair", "-devices Inf", "-devices"),
    ("npn_pair", "-devices -Inf", "-devices"),
    ("npn_pair", "-devices { 4}", "-devices"),
    ("npn_pair", "-devices 100000000000000000000", "-devices"),
    ("npn_pair", f"{PAIR} -dummies 01", "-dummies"),
    ("npn_pair", "", "-devices"),
    ("npn_pair", f"{PAIR} -emitter_length 0.895", "-emitter_length"),
    ("npn_pair", f"{PAIR} -emitter_length 0.905", "-emitter_length"),
    ("npn_pair", f"{PAIR} -dummies 0", "-dummies"),
    ("npn_pair", f"{PAIR} -dummies 5", "-dummies"),
    ("npn_pair", f"{PAIR} -ring 0.295", "-ring"),
    ("npn_pair", f"{PAIR} -ring 5.005", "-ring"),
    ("npn_pair", f"{PAIR} -emitters 2", "-emitters"),
    ("guard_ring", "-width 10 -height 6 -width 12", "-width"),
    ("npn_pair", "-devices 4 -devices 4", "-devices"),
]


@pytest.mark.parametrize("generator,words,option", rejected)
def test_option_rejected(generator, words, option):
    assert_rejected(check_options(generator, words), generator, option)


accepted = [
    ("guard_ring", "-width 1.0 -height 1.0 -ring 0.3", {"width": 1.0, "height": 1.0, "ring": 0.3}),
    ("guard_ring", "-width 500 -height 500 -ring 5.0", {"width": 500.0, "ring": 5.0}),
    ("guard_ring", "-width 10.005 -height 6", {"width": 10.005, "ring": 0.6}),
    ("guard_ring", "-width 1e1 -height 6.", {"width": 10.0, "height": 6.0}),
    ("guard_ring", "-width +0.1E+2 -height 6.0e0", {"width": 10.0, "height": 6.0}),
    ("npn_pair", "-devices 2 -dummies 1", {"devices": 2, "dummies": 1}),
    ("npn_pair", "-devices 16 -dummies 4 -emitter_length 0.9", {"devices": 16, "dummies": 4}),
    ("npn_pair", "-devices +4 -dummies +1", {"devices": 4, "dummies": 1}),
]


@pytest.mark.parametrize("generator,words,reading", accepted)
def test_option_accepted(generator, words, reading):
    result = check_options(generator, words)
    assert result.returncode == 0, result.stdout
    fields = result.stdout.removeprefix("ok: ").split()
    values = dict(zip(fields[::2], fields[1::2]))
    for name, value in reading.items():
        if isinstance(value, int):
            assert values[name] == str(value)
        else:
            assert float(values[name]) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("call", ["rdp::npn_pair -devices 4", "rdp::guard_ring {} -width 10 -height 6",
                                  "rdp::npn_pair {rdp pair} -devices 4"])
def test_cell_name_required(call):
    result = tcl(call)
    assert result.returncode == 1
    assert "cell name" in result.stdout


# a repeated option is refused whatever its value and wherever it stands
@pytest.mark.parametrize("generator,words,option", [
    ("guard_ring", "-ring 0.6 -width 10 -height 6 -ring 0.6", "-ring"),
    ("npn_pair", "-devices 2 -dummies 1 -devices 4", "-devices"),
    ("unit_array", "-rows 3 -rows 3 -columns 3 -groups {A 4 B 4 C 1}", "-rows"),
    ("unit_array", "-rows 3 -columns 3 -groups {A 4 B 4 C 1} -groups {A 8 B 1}", "-groups"),
    ("cascode_mirror", "-fingers 2 -ratios 1 -ratios 2", "-ratios"),
    ("cascode_mirror", "-fingers 2 -polarity pmos -polarity pmos", "-polarity"),
    ("rppd_pair", "-segments 2 -segments 4", "-segments"),
])
def test_repeated_option_rejected(generator, words, option):
    result = check_options(generator, words)
    assert_rejected(result, generator, option)
    assert result.stdout == f"error: rdp::{generator}: option {option} is given twice\n"


@pytest.mark.parametrize("generator,words", [
    ("unit_array", "-rows 3 -columns 3 -groups {A 4 B 4 C 1}"),
    ("cascode_mirror", "-fingers 2 -ratios 1"),
    ("rppd_pair", "-segments 4"),
])
def test_options_given_once_accepted(generator, words):
    assert check_options(generator, words).returncode == 0


# ngspice refuses a netlist whose cell is named like a kit device
@pytest.mark.parametrize("generator,call", [
    ("rppd_pair", "rdp::rppd_pair rppd -segments 2"),
    ("cascode_mirror", "rdp::cascode_mirror sg13_lv_nmos -fingers 2"),
    ("cascode_mirror", "rdp::cascode_mirror SG13_HV_PMOS -fingers 2 -polarity pmos"),
    ("npn_pair", "rdp::npn_pair npn13G2 -devices 2"),
    ("guard_ring", "rdp::guard_ring Rsil -width 4 -height 3"),
    ("guard_ring", "rdp::guard_ring rhigh -width 4 -height 3"),
])
def test_kit_device_name_rejected(generator, call):
    result = tcl(call)
    assert_rejected(result, generator, "cell name")
    assert "is a device of the kit" in result.stdout


def test_kit_devices_read_from_the_models():
    result = tcl("rdp::kit_devices test")
    assert result.returncode == 0, result.stdout
    names = result.stdout.removeprefix("ok: ").split()
    for name in ("rppd", "rsil", "rhigh", "sg13_lv_nmos", "sg13_hv_pmos", "npn13g2", "res_rppd"):
        assert name in names
    assert "rdp_dac_load" not in names


def models_folder(tmp_path, files):
    folder = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return tmp_path / "nokit"


@pytest.mark.parametrize("files,words", [
    (None, "no model files"),
    ({}, "no model files"),
    ({"resistors_mod.lib": "* garbled\n"}, "incomplete"),
    ({"resistors_mod.lib": ".subckt rppd 1 2 3\n.ends\n"}, "incomplete"),
])
def test_unreadable_kit_models(tmp_path, files, words):
    root = tmp_path / "nokit" if files is None else models_folder(tmp_path, files)
    result = tcl("rdp::guard_ring rdp_guard_ring_probe -width 4 -height 3", dict(os.environ, PDK_ROOT=str(root)))
    assert_rejected(result, "guard_ring", "nokit")
    assert words in result.stdout


def test_kit_models_without_pdk_root():
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    assert_rejected(tcl("rdp::guard_ring rdp_guard_ring_probe -width 4 -height 3", env), "guard_ring", "PDK_ROOT")


reasons = [
    ("ERROR: RuntimeError: the SG13_dev library gave no npn13G2\n  /lib/rdp/pcell.py:7\n"
     "child process exited abnormally", "RuntimeError: the SG13_dev library gave no npn13G2"),
    ("Traceback (most recent call last):\n  File \"/lib/rdp/pcell.py\", line 7, in <module>\n"
     "    raise ValueError(\"le\")\nValueError: le is not a length\n", "ValueError: le is not a length"),
    ("ERROR: ValueError: first\n\nDuring handling of the above exception, another exception occurred:\n\n"
     "ERROR: pya.RuntimeError: second\n  /lib/rdp/pcell.py:9\n  /lib/rdp/pcell.py:11", "pya.RuntimeError: second"),
    ("ERROR: KeyboardInterrupt\n  /lib/rdp/pcell.py:3", "KeyboardInterrupt"),
    ("/lib/rdp/pcell.py:2: DeprecationWarning: old call\nERROR: Unable to open file: /lib/rdp/pcell.py (errno=2)\n",
     "Unable to open file: /lib/rdp/pcell.py (errno=2)"),
    ("child process exited abnormally", "it gave no reason"),
    ("", "it gave no reason"),
]


@pytest.mark.parametrize("output,reason", reasons)
def test_klayout_failure_reason(output, reason):
    result = tcl(f"rdp::failure_reason {{{output}}}")
    assert result.stdout == f"ok: {reason}\n"


# KLAYOUT_HOME keeps a library installed for the user out of the run
def test_klayout_reason_in_error(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), KLAYOUT_HOME=str(tmp_path / "home"))
    result = tcl(f"set rdp::outdir {tmp_path / 'out'}\nrdp::npn_device rdp::npn_pair 0.9", env)
    assert_rejected(result, "npn_pair", "klayout")
    assert result.stdout == "error: rdp::npn_pair: klayout could not draw the npn13G2: " \
                            "RuntimeError: the SG13_dev library gave no npn13G2\n"
    assert list((tmp_path / "out").iterdir()) == []


def test_klayout_without_pdk_root(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = tcl(f"set rdp::outdir {tmp_path}\nrdp::npn_device rdp::npn_pair 0.9", env)
    assert_rejected(result, "npn_pair", "PDK_ROOT")


def run_generator(call, folder):
    return run_magic(ROOT / "lib" / "rdp" / "make.tcl",
                     {"RDP_CALL": call, "RDP_CELL": "none", "RDP_OUT": str(folder)})


@pytest.mark.parametrize("call,option", [
    ("rdp::npn_pair rdp_npn_pair_bad -devices 3", "-devices"),
    ("rdp::guard_ring rdp_guard_ring_bad -width 10.002 -height 6", "-width"),
    ("rdp::cascode_mirror rdp_cascode_mirror_bad -fingers 3 -ratios {1 1}", "-ratios"),
    ("rdp::rppd_pair rdp_rppd_pair_bad -segments 3", "-segments"),
    ("rdp::cascode_mirror rdp_cascode_mirror_bad -fingers 4 -ratios 1e400", "-ratios"),
    ("rdp::cascode_mirror rdp_cascode_mirror_bad -fingers 4 -ratios {1 1e400}", "-ratios"),
    ("rdp::unit_array rdp_unit_array_bad -rows 3 -columns 3 -groups {A 4 B 4 C 100000000000000000000}", "-groups"),
    ("rdp::rppd_pair rdp_rppd_pair_bad -segments 2 -segments 4", "-segments"),
    ("rdp::rppd_pair rppd -segments 2", "'rppd'"),
    ("rdp::cascode_mirror sg13_lv_nmos -fingers 2", "'sg13_lv_nmos'"),
])
def test_bad_option_writes_nothing(tmp_path, call, option):
    result = run_generator(call, tmp_path)
    assert result.returncode == 1
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("rdp::") and option in last
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell", ["rdp_guard_ring_probe", "rppd_ring"])
def test_generator_writes_both_views(tmp_path, cell):
    result = run_generator(f"rdp::guard_ring {cell} -width 4 -height 3", tmp_path)
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == [f"{cell}.gds", f"{cell}.spice"]


def test_pair_netlist_follows_options():
    from conftest import built
    lines = built("rdp_npn_pair_x4", ".spice").read_text().splitlines()
    assert lines[0] == ".subckt rdp_npn_pair_x4 CA CB BA BB E VSS"
    devices = [line.split() for line in lines if line.startswith("X")]
    collectors = [words[1] for words in devices]
    assert collectors == ["VSS", "CA", "CB", "CB", "CA", "CA", "CB", "CB", "CA", "VSS"]


DAC_GROUPS = " ".join(f"{name} {weight}" for name, weight in cell_groups())
ARRAY = "-rows 3 -columns 3 -groups {A 4 B 4 C 1}"

array_rejected = [
    ("-rows 2 -columns 3 -groups {A 4 B 2}", "-rows"),
    ("-rows 16 -columns 3 -groups {A 24 B 24}", "-rows"),
    ("-rows 3 -columns 2 -groups {A 4 B 2}", "-columns"),
    ("-rows 3 -columns 18 -groups {A 27 B 27}", "-columns"),
    ("-rows 010 -columns 3 -groups {A 12 B 12}", "-rows"),
    ("-rows 3 -columns 0x11 -groups {A 25 B 26}", "-columns"),
    ("-rows 3.0 -columns 3 -groups {A 4 B 4 C 1}", "-rows"),
    ("-rows +Inf -columns 3 -groups {A 4 B 4 C 1}", "-rows"),
    (f"{ARRAY} -ring 0.295", "-ring"),
    (f"{ARRAY} -ring 5.005", "-ring"),
    (f"{ARRAY} -width NaN", "-width"),
    (f"{ARRAY} -length 1e400", "-length"),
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
    ("-rows 3 -columns 3 -groups {vss 4 B 4 C 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {VSS 4 B 4 C 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 4 Vb 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {a 4 A 4 C 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 a 4 C 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 4 b 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 04 B 4 C 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 0x4 B 4 C 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4.0 B 4 C 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 4 C Inf}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 4 C 1e0}", "-groups"),
    ('-rows 3 -columns 3 -groups {A "4 B 4 C 1}', "-groups"),
    ("-rows 3 -columns 3 -groups {A 9}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 6 C -1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 9 B 1}", "-groups"),
    ("-rows 3 -columns 5 -groups {A 15 B 1}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 4 C 1e400}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 4 C 100000000000000000000}", "-groups"),
    ("-rows 3 -columns 3 -groups {A 4 B 4 C -100000000000000000000}", "-groups"),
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
    (3, 3, "A +4 B 4 C +1"),
    (3, 3, "vb1 4 vss_A 4 C 1"),
    (3, 3, "A 8 B 1"),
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
    assert counts == dict(cell_groups())


# signoff needs its own cell list, so it is held to the size list
def test_signoff_lists_every_cell():
    import tomllib
    sizes = [line.split()[1] for line in (ROOT / "lib" / "rdp" / "cells.tcl").read_text().splitlines()
             if line.startswith("cell ")]
    configuration = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    assert sorted(configuration["library"]["cells"]) == sorted(sizes)
    assert len(set(sizes)) == len(sizes)


def dac_owner(placement):
    result = tcl(f"rdp::assign_units {{{DAC_GROUPS}}} 15 17 {placement}")
    assert result.returncode == 0, result.stdout
    owner = result.stdout.removeprefix("ok: ").split()
    return {(index // 17 - 7, index % 17 - 8): group for index, group in enumerate(owner)}


@pytest.fixture(scope="module")
def spread():
    return dac_owner("spread")


def test_rows_placement_is_the_row_fill():
    owner = dac_owner("rows")
    first = [owner[(-7, c)] for c in range(-8, 9)]
    assert first == ["T01"] * 8 + ["T02"] * 8 + ["T03"]
    assert owner[(0, 0)] == "B0"


def test_spread_keeps_every_group_point_symmetric(spread):
    for (r, c), group in spread.items():
        assert spread[(-r, -c)] == group
    assert spread[(0, 0)] == "B0"


# a unit on an axis belongs to no quadrant
def test_spread_puts_every_segment_in_all_four_quadrants(spread):
    for k in range(1, 16):
        quadrants = {(r > 0, c > 0) for (r, c), group in spread.items() if group == f"T{k:02d}" and r and c}
        assert len(quadrants) == 4, f"T{k:02d}"


def test_spread_keeps_the_row_fill_tracks(spread):
    fill = dac_owner("rows")
    def most(owner):
        return max(len({owner[(r, c)] for c in range(-8, 9)}) for r in range(-7, 8))
    assert most(spread) <= most(fill)


def test_two_smallest_groups_share_no_row(spread):
    rows = {group: {r for (r, c), owner in spread.items() if owner == group} for group in ("B0", "B1")}
    assert not rows["B0"] & rows["B1"]


def test_spread_segments_span_four_rows(spread):
    spans = [len({r for (r, c), group in spread.items() if group == f"T{k:02d}"}) for k in range(1, 16)]
    assert min(spans) >= 4 and max(spans) <= 5


def test_trunks_keep_the_smallest_groups_apart():
    result = tcl(f"rdp::trunk_order {{{DAC_GROUPS}}}")
    order = result.stdout.removeprefix("ok: ").split()
    assert sorted(order) == sorted(DAC_GROUPS.split()[::2])
    binary = [order.index(name) for name in ("B0", "B1", "B2", "B3")]
    assert all(abs(a - b) > 1 for a in binary for b in binary if a != b)


def test_generated_order_is_a_permutation_off_the_fill_order():
    from conftest import built
    order = built("rdp_unit_array_15x17", ".order").read_text().split()
    fill = [f"T{k:02d}" for k in range(1, 16)]
    assert sorted(order) == fill
    assert order != fill


def test_rows_placement_writes_the_fill_order(tmp_path):
    call = "rdp::unit_array rdp_unit_array_probe -rows 3 -columns 3 -placement rows -groups {A 4 B 4 C 1}"
    result = run_generator(call, tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "rdp_unit_array_probe.order").read_text() == "A\nB\n"
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == [f"rdp_unit_array_probe.{suffix}" for suffix in ("gds", "order", "spice")]


@pytest.mark.parametrize("value", ["row", "Spread", "", "spread rows"])
def test_placement_rejected(value):
    assert_rejected(tcl(f"rdp::options rdp::unit_array [rdp::unit_array_spec] "
                        f"{{-rows 3 -columns 3 -groups {{A 4 B 4 C 1}} -placement {{{value}}}}}"),
                    "unit_array", "-placement")
