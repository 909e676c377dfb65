import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import PDK_ROOT, ROOT, RUNS_AT_ONCE, built, run_deck

KIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
BENCHES = ROOT / "benches" / "prims"
CELLS = {"load": "rdp_dac_load", "x2": "rdp_rppd_pair_x2", "x16": "rdp_rppd_pair_x16"}
SAMPLES = 40


# simulation

def simulate(folder, body, library="res_typ", seed=None, temperature=27):
    header = [f"* run at {temperature} C"]
    if library:
        header.append(f".lib {MODELS}/cornerRES.lib {library}")
    if seed is not None:
        header.append(f".option seed={seed}")
    header.append(f".temp {temperature}")
    return run_deck(folder, header, body)


def bench(name, cells, folder, library="res_typ", seed=None, temperature=27):
    deck = (BENCHES / f"{name}.sp").read_text()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return simulate(folder, ".include cells.spice\n" + deck.split("\n", 1)[1], library, seed, temperature)


def sizes(line):
    found = dict(re.findall(r"\b(w|l)=(\S+)", line, re.I))
    if found.keys() != {"w", "l"}:
        raise ValueError(f"no width and length in: {line}")
    return tuple(float(found[key].lower().removesuffix("u")) for key in ("w", "l"))


def segments(netlist, cell):
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist, re.S | re.M | re.I)
    if body is None:
        raise ValueError(f"the netlist holds no {cell}")
    found = {"A": [], "B": []}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) > 4 and words[4].lower() == "rppd" and words[1].upper() in ("A1", "B1"):
            side = words[1][0].upper()
            if words[2].upper() != f"{side}2":
                raise ValueError(f"{cell} has a segment from {words[1]} to {words[2]}")
            found[side].append(sizes(line))
    if not found["A"] or sorted(found["A"]) != sorted(found["B"]):
        raise ValueError(f"{cell} has no two equal sides: {found}")
    return found


@pytest.fixture(scope="module")
def netlists():
    return "".join(built(cell, ".spice").read_text() for cell in CELLS.values())


@pytest.fixture(scope="module")
def sides(netlists):
    return {prefix: segments(netlists, cell) for prefix, cell in CELLS.items()}


@pytest.fixture(scope="module")
def characteristic(netlists, tmp_path_factory):
    return bench("rppd_dc", netlists, tmp_path_factory.mktemp("characteristic"))


@pytest.fixture(scope="module")
def samples(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("samples")
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        runs = list(pool.map(lambda seed: bench("rppd_mc", netlists, folder / f"seed{seed}", "res_typ_mismatch", seed),
                             range(1, SAMPLES + 1)))
    return [value for run in runs for value in run["load_mismatch_pct"]]


# kit

def number(text, pattern, name, path):
    match = re.search(pattern, text, re.M | re.I)
    if match is None:
        raise ValueError(f"{path.name} has no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ValueError(f"{path.name} gives {name} a garbled value '{match.group(1)}'") from None


def subcircuit(path, name):
    text = path.read_text(encoding="latin-1")
    body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.S | re.M | re.I)
    if body is None:
        raise ValueError(f"{path.name} has no {name} subcircuit")
    return body.group(0)


def sheet_resistance(library="res_typ", folder=MODELS):
    path = folder / "cornerRES.lib"
    section = re.search(rf"^\.lib\s+{library}\s*$(.*?)^\.endl", path.read_text(encoding="latin-1"),
                        re.S | re.M | re.I)
    if section is None:
        raise ValueError(f"{path.name} has no section {library}")
    return number(section.group(1), r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", "rsh_rppd", path)


# Returns the end resistance in ohm m and the width offset in m.
def rppd_ends(folder=MODELS):
    path = folder / "resistors_mod.lib"
    body = subcircuit(path, "rppd")
    return (number(body, r"^\+\s*rzspec\s*=\s*(\S+)", "rppd rzspec", path),
            number(body, r"^\+\s*weff\s*=\s*w\s*\+\s*(\S+)", "rppd weff", path))


# The same coefficients as tools/size_dac.tcl reads, smm_rsh in % um and the
# edges in um^1.5.
def rppd_mismatch(folder=MODELS):
    path = folder / "resistors_mod_mismatch.lib"
    body = subcircuit(path, "rppd")
    return [number(body, rf"^\s*\+\s*{name}\s*=\s*([^\s;]+)", f"rppd {name}", path)
            for name in ("smm_rsh", "smm_w", "smm_l")]


# hand calculation

def segment_parts(width, length, sheet, ends):
    rzspec, offset = ends
    return sheet * length / (width + offset * 1e6), 2 * rzspec / (width * 1e-6)


def side_resistance(side, sheet, ends, with_ends=True):
    conductance = 0.0
    for width, length in side:
        body, end = segment_parts(width, length, sheet, ends)
        conductance += 1 / (body + (end if with_ends else 0.0))
    return 1 / conductance


# Each segment's body varies in sheet resistance, width and length, and its
# ends do not. A segment's share of the side's variance goes with the square
# of its share of the side's conductance.
def side_variance(side, sheet, ends, coefficients, segments_apart=True):
    smm_rsh, smm_w, smm_l = coefficients
    if not segments_apart:
        side = [(sum(width for width, _ in side), side[0][1])]
    total = 1 / side_resistance(side, sheet, ends)
    variance = 0.0
    for width, length in side:
        body, end = segment_parts(width, length, sheet, ends)
        segment = ((smm_rsh / 100) ** 2 / (width * length) + (smm_w / width) ** 2 / length
                   + (smm_l / length) ** 2 / width)
        variance += (1 / (body + end) / total) ** 2 * (body / (body + end)) ** 2 * segment
    return variance


def mismatch_sigma_pct(sides, sheet, ends, coefficients, segments_apart=True):
    return 100 * math.sqrt(sum(side_variance(sides[key], sheet, ends, coefficients, segments_apart)
                               for key in ("A", "B")))


# hand against simulation

def test_load_resistance_matches_hand(sides, characteristic):
    hand = side_resistance(sides["load"]["A"], sheet_resistance(), rppd_ends())
    assert characteristic["load_resistance_ohm"] == [pytest.approx(hand, rel=0.2)] * 2


# The ends are a fifth of the smallest segment, so a formula without them
# falls 21 % under the simulation, just past the 20 % that the test allows.
def test_resistance_without_ends_is_caught(sides, characteristic):
    hand = side_resistance(sides["x2"]["A"], sheet_resistance(), rppd_ends(), with_ends=False)
    assert characteristic["x2_resistance_ohm"][0] != pytest.approx(hand, rel=0.2)
    assert hand / characteristic["x2_resistance_ohm"][0] > 0.75


def test_load_mismatch_sigma_matches_hand(sides, samples):
    hand = mismatch_sigma_pct(sides["load"], sheet_resistance(), rppd_ends(), rppd_mismatch())
    assert len(samples) == SAMPLES
    assert statistics.stdev(samples) == pytest.approx(hand, rel=0.2)


# Seeds 1 to 40 lie far enough from one side alone only by chance of the draw,
# as the two figures are a factor of sqrt 2 apart and 40 samples scatter by 11 %.
def test_sigma_of_one_side_is_caught(sides, samples):
    one_side = mismatch_sigma_pct(sides["load"], sheet_resistance(), rppd_ends(), rppd_mismatch()) / math.sqrt(2)
    assert statistics.stdev(samples) != pytest.approx(one_side, rel=0.2)


def test_sigma_of_one_segment_is_caught(sides, samples):
    one_segment = {key: side[:1] for key, side in sides["load"].items()}
    hand = mismatch_sigma_pct(one_segment, sheet_resistance(), rppd_ends(), rppd_mismatch())
    assert statistics.stdev(samples) != pytest.approx(hand, rel=0.2)


# Four segments have four times the long edges of one rectangle of their
# total width, which the sizing script takes, and the ends carry no mismatch.
def test_rectangle_differs_little_from_segments(sides):
    kit = (sheet_resistance(), rppd_ends(), rppd_mismatch())
    apart = mismatch_sigma_pct(sides["load"], *kit)
    rectangle = mismatch_sigma_pct(sides["load"], *kit, segments_apart=False)
    assert rectangle == pytest.approx(apart, rel=0.02)


def test_kit_values_are_read():
    assert [sheet_resistance(library) for library in ("res_typ", "res_bcs", "res_wcs")] == [260, 234, 286]
    assert rppd_ends() == (35e-6, 0.006e-6)
    assert rppd_mismatch() == [1.5, 0.01, 0.01]
    with pytest.raises(ValueError):
        sheet_resistance("res_xyz")


def kit_copy(folder, name, old, new):
    folder.mkdir()
    text = (MODELS / name).read_text(encoding="latin-1")
    assert old in text
    (folder / name).write_text(text.replace(old, new), encoding="latin-1")
    return folder


@pytest.mark.parametrize("old, new", [("+smm_l=0.01", "+dropped=0.01"), ("+smm_w=0.01", "+smm_w=wide")])
def test_kit_mismatch_without_coefficient_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        rppd_mismatch(kit_copy(tmp_path / "kit", "resistors_mod_mismatch.lib", old, new))


def test_kit_without_end_resistance_fails(tmp_path):
    with pytest.raises(ValueError):
        rppd_ends(kit_copy(tmp_path / "kit", "resistors_mod.lib", "+rzspec=35e-6", "+rzend=35e-6"))


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        segments("* no subcircuit\n", "rdp_dac_load")
    lopsided = (".subckt rdp_dac_load A1 A2 B1 B2 VSS\n"
                "XR1 A1 A2 VSS rppd w=11.2u l=17.2u b=0 m=1\nXR2 B1 B2 VSS rppd w=11.2u l=17.2u b=0 m=1\n"
                "XR3 A1 A2 VSS rppd w=11.2u l=17.2u b=0 m=1\n.ends\n")
    with pytest.raises(ValueError):
        segments(lopsided, "rdp_dac_load")
    balanced = lopsided.replace(".ends", "XR4 B1 B2 VSS rppd w=11.2u l=17.2u b=0 m=1\n.ends")
    assert len(segments(balanced, "rdp_dac_load")["B"]) == 2
    with pytest.raises(ValueError):
        segments(balanced.replace("w=11.2u", "w=wide", 1), "rdp_dac_load")
    with pytest.raises(ValueError):
        segments(balanced.replace("XR4 B1 B2", "XR4 B1 A2"), "rdp_dac_load")


# benches on stand-in cells

def stand_ins(resistances, tc1=0.0, leave_out=()):
    text = ""
    for prefix, cell in CELLS.items():
        if prefix in leave_out:
            continue
        side_a, side_b = resistances[prefix]
        text += (f".subckt {cell} A1 A2 B1 B2 VSS\nRa A1 A2 {side_a!r} tc1={tc1!r}\n"
                 f"Rb B1 B2 {side_b!r} tc1={tc1!r}\n.ends\n")
    return text


def hands(sides, library="res_typ"):
    return {prefix: side_resistance(sides[prefix]["A"], sheet_resistance(library), rppd_ends())
            for prefix in CELLS}


# The errors and the balance are each just past the limits proposed for
# them, one order of the sides and then the other.
@pytest.mark.parametrize("error, balance", [(0.0101, 0.0), (-0.0101, 0.0), (0.0, 0.00021), (0.0, -0.00021)])
def test_dc_bench_reads_resistance_and_balance(tmp_path, sides, error, balance):
    hand = hands(sides)
    resistances = {prefix: (value * (1 + error + balance / 2), value * (1 - error - balance / 2))
                   for prefix, value in hand.items()}
    values = bench("rppd_dc", stand_ins(resistances), tmp_path)
    for prefix, (side_a, side_b) in resistances.items():
        assert values[f"{prefix}_resistance_ohm"] == pytest.approx([side_a, side_b], rel=1e-5)
        assert values[f"{prefix}_resistance_error_pct"] == pytest.approx(
            [100 * (side_a / hand[prefix] - 1), 100 * (side_b / hand[prefix] - 1)], abs=1e-4)
        assert values[f"{prefix}_balance_pct"] == [pytest.approx(200 * (side_a - side_b) / (side_a + side_b),
                                                                 abs=1e-5)]
        assert values[f"{prefix}_drift_pct"] == [pytest.approx(0.0, abs=1e-4)] * 2


# Stand-ins at the slow corner's sheet resistance read no error there, and
# up to 10 % against the typical sheet resistance.
def test_hand_formula_follows_corner(tmp_path, sides):
    slow = hands(sides, "res_wcs")
    typical = hands(sides)
    resistances = {prefix: (value, value) for prefix, value in slow.items()}
    for library in ("res_wcs", "res_typ"):
        values = bench("rppd_dc", stand_ins(resistances), tmp_path / library, library)
        for prefix, value in slow.items():
            error = 100 * (value / hands(sides, library)[prefix] - 1)
            assert values[f"{prefix}_resistance_error_pct"] == pytest.approx([error] * 2, abs=1e-4)
    assert 7 < 100 * (slow["x2"] / typical["x2"] - 1) < 100 * (slow["load"] / typical["load"] - 1) < 10


# A linear coefficient of 2.5e-4 /K moves the resistance by 4.125 % over the
# 165 K, just past the drift limit, in either direction.
@pytest.mark.parametrize("tc1", [2.5e-4, -2.5e-4])
def test_dc_bench_reads_drift(tmp_path, sides, tc1):
    hand = hands(sides)
    resistances = {prefix: (value, value) for prefix, value in hand.items()}
    values = bench("rppd_dc", stand_ins(resistances, tc1), tmp_path)
    for prefix in CELLS:
        assert values[f"{prefix}_drift_pct"] == pytest.approx([100 * tc1 * 165] * 2, abs=1e-3)


# At a hot corner the resistance is printed at the corner, and the error is
# still taken against the formula at 27 C.
def test_dc_bench_takes_error_at_27_c(tmp_path, sides):
    hand = hands(sides)
    resistances = {prefix: (value, value) for prefix, value in hand.items()}
    values = bench("rppd_dc", stand_ins(resistances, 1e-3), tmp_path, temperature=125)
    for prefix, value in hand.items():
        assert values[f"{prefix}_resistance_ohm"] == pytest.approx([value * 1.098] * 2, rel=1e-5)
        assert values[f"{prefix}_resistance_error_pct"] == pytest.approx([0.0] * 2, abs=1e-4)


@pytest.mark.parametrize("order", [(100.1, 99.9), (99.9, 100.1)])
def test_mc_bench_reads_mismatch(tmp_path, order):
    values = bench("rppd_mc", stand_ins({prefix: order for prefix in CELLS}), tmp_path)
    side_a, side_b = order
    assert values == {"load_mismatch_pct": [pytest.approx(200 * (side_a - side_b) / (side_a + side_b), abs=1e-5)]}


@pytest.mark.parametrize("name, missing", [("rppd_dc", "x16"), ("rppd_dc", "x2"), ("rppd_mc", "load")])
def test_bench_fails_without_cell(tmp_path, name, missing):
    cells = stand_ins({prefix: (100.0, 100.0) for prefix in CELLS}, leave_out=(missing,))
    with pytest.raises(RuntimeError):
        bench(name, cells, tmp_path)


@pytest.mark.parametrize("name", ["rppd_dc", "rppd_mc"])
def test_bench_fails_on_garbled_netlist(tmp_path, name):
    cells = stand_ins({prefix: (100.0, 100.0) for prefix in CELLS})
    with pytest.raises(RuntimeError):
        bench(name, cells.replace("Ra A1 A2 100.0", "Ra A1 A2 hundred"), tmp_path / "value")
    with pytest.raises(RuntimeError):
        bench(name, cells.replace(".ends\n", "", 1), tmp_path / "unclosed")


def test_dc_bench_fails_without_sheet_resistance(tmp_path):
    with pytest.raises(RuntimeError):
        bench("rppd_dc", stand_ins({prefix: (100.0, 100.0) for prefix in CELLS}), tmp_path, library=None)
