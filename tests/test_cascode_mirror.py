import pytest

from conftest import built
from test_generators import assert_rejected, tcl

MIRROR = "-fingers 2"

rejected = [
    ("-fingers 0", "-fingers"),
    ("-fingers 17", "-fingers"),
    ("-fingers 02", "-fingers"),
    ("-fingers 2.0", "-fingers"),
    ("", "-fingers"),
    ("-fingers 1", "-ratios"),
    ("-fingers 3 -ratios {1 1}", "-ratios"),
    ("-fingers 1 -ratios {1 2}", "-ratios"),
    ("-fingers 2 -ratios 0.3", "-ratios"),
    ("-fingers 2 -ratios 0", "-ratios"),
    ("-fingers 2 -ratios -1", "-ratios"),
    ("-fingers 2 -ratios 01", "-ratios"),
    ("-fingers 2 -ratios 0x2", "-ratios"),
    ("-fingers 2 -ratios NaN", "-ratios"),
    ("-fingers 2 -ratios {}", "-ratios"),
    ("-fingers 2 -ratios {1 1 1}", "-ratios"),
    ("-fingers 2 -ratios {1 \"}", "-ratios"),
    ("-fingers 2 -ratios 17", "-ratios"),
    ("-fingers 16 -ratios {1 1.125}", "-ratios"),
    ("-fingers 4 -ratios 1e400", "-ratios"),
    ("-fingers 4 -ratios 1e309", "-ratios"),
    ("-fingers 4 -ratios {1 1e400}", "-ratios"),
    ("-fingers 4 -ratios -1e400", "-ratios"),
    ("-fingers 4 -ratios 1e308", "-ratios"),
    ("-fingers 4 -ratios 1e-320", "-ratios"),
    ("-fingers 4 -ratios 100000000000000000000", "-ratios"),
    ("-fingers 1 -ratios 32.5", "-ratios"),
    ("-fingers 16 -ratios 0.0624", "-ratios"),
    ("-fingers 4 -ratios Inf", "-ratios"),
    (f"{MIRROR} -polarity cmos", "-polarity"),
    (f"{MIRROR} -topology folded", "-topology"),
    (f"{MIRROR} -cascode sg13_lv_pmos", "-cascode"),
    (f"{MIRROR} -cascode nokit_nmos", "-cascode"),
    (f"{MIRROR} -cascode sg13_hv_pmos", "-cascode"),
    (f"{MIRROR} -polarity pmos -cascode sg13_hv_nmos", "-cascode"),
    (f"{MIRROR} -polarity pmos -cascode sg13_lv_nmos", "-cascode"),
    (f"{MIRROR} -width 0.495", "-width"),
    (f"{MIRROR} -width 10.005", "-width"),
    (f"{MIRROR} -length 0.495", "-length"),
    (f"{MIRROR} -length 10.005", "-length"),
    (f"{MIRROR} -length 1.002", "-length"),
    (f"{MIRROR} -cascode_width 0.495", "-cascode_width"),
    (f"{MIRROR} -cascode_length 10.005", "-cascode_length"),
    (f"{MIRROR} -dummies 0", "-dummies"),
    (f"{MIRROR} -dummies 5", "-dummies"),
    (f"{MIRROR} -ring 0.295", "-ring"),
    (f"{MIRROR} -outputs 2", "-outputs"),
    (f"{MIRROR} -polarity", "-polarity"),
]


@pytest.mark.parametrize("words,option", rejected)
def test_option_rejected(words, option):
    assert_rejected(tcl(f"rdp::cascode_mirror rdp_cascode_mirror_bad {words}"), "cascode_mirror", option)


@pytest.mark.parametrize("counts,expected", [
    ("R 2 A 2", "R A A R"),
    ("R 1 A 2", "A R A"),
    ("R 2 A 1", "R A R"),
    ("R 4 A 4 B 4", "R A B R A B B A R B A R"),
    ("R 3 A 6", "A R A A R A A R A"),
])
def test_interdigitate(counts, expected):
    words = counts.split()
    names = " ".join(words[::2])
    numbers = " ".join(words[1::2])
    result = tcl(f"rdp::interdigitate {{{names}}} {{{numbers}}}")
    assert result.returncode == 0, result.stdout
    assert result.stdout.removeprefix("ok: ").split() == expected.split()


@pytest.mark.parametrize("fingers,ratios", [(16, "1"), (4, "1 1"), (1, "2"), (8, "2 1"), (2, "0.5"), (3, "2 2"),
                                            (1, "32"), (16, "0.0625"), (4, "1e0 5e-1")])
def test_interdigitation_is_mirrored(fingers, ratios):
    names = "R A B"[:2 * len(ratios.split()) + 1]
    result = tcl(f"rdp::interdigitate {{{names}}} [rdp::check_ratios test {{{ratios}}} {fingers}]")
    assert result.returncode == 0, result.stdout
    row = result.stdout.removeprefix("ok: ").split()
    assert row == row[::-1]
    expected = [fingers] + [round(fingers * float(ratio)) for ratio in ratios.split()]
    assert [row.count(name) for name in "RAB"[:len(expected)]] == expected


def devices(cell):
    lines = built(cell, ".spice").read_text().splitlines()
    return lines[0], [line.split() for line in lines if line.startswith("X")]


def test_dac_bias_netlist():
    header, lines = devices("rdp_dac_bias")
    assert header == ".subckt rdp_dac_bias IN VB OUT1 VSS"
    mirror = [words for words in lines if words[5] == "sg13_lv_nmos"]
    cascode = [words for words in lines if words[5] == "sg13_hv_nmos"]
    assert sum(words[1:5] == ["VB", "VB", "VSS", "VSS"] for words in mirror) == 16
    assert sum(words[1:5] == ["N1", "VB", "VSS", "VSS"] for words in mirror) == 16
    assert sum(words[1:5] == ["IN", "IN", "VB", "VSS"] for words in cascode) == 16
    assert sum(words[1:5] == ["OUT1", "IN", "N1", "VSS"] for words in cascode) == 16
    assert sum(words[1:5] == ["VSS"] * 4 for words in lines) == 4
    assert all("w=1.5u" in words and "l=10.0u" in words for words in mirror)


def test_iref_split_netlist():
    header, lines = devices("rdp_iref_split")
    assert header == ".subckt rdp_iref_split IN OUT1 OUT2 VDD VSS"
    assert {words[5] for words in lines} == {"sg13_hv_pmos"}
    terminals = [" ".join(words[1:5]) for words in lines]
    for expected in ("NR IN VDD VDD", "IN IN NR VDD", "N1 IN VDD VDD", "OUT1 IN N1 VDD",
                     "N2 IN VDD VDD", "OUT2 IN N2 VDD"):
        assert terminals.count(expected) == 4
    assert terminals.count("VDD VDD VDD VDD") == 4
    assert not any("VSS" in words for words in lines)
