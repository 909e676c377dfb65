from concurrent.futures import ThreadPoolExecutor
import re

import pytest

from conftest import ROOT, RUNS_AT_ONCE, built, run_deck
from dac_cells import SEGMENTS, base_offset, echo, header, netlist, on_vbe
from test_rppd_hand import rppd_ends, segments, sheet_resistance, side_resistance

BENCHES = ROOT / "benches" / "dac"
SEED = 17

TRANSIENT = "tran $&hold $&stop $&start 1n\n"
INDENT = {"static": "", "soa": "    "}
LOAD_LINE = "Xload VDD OUTP VDD OUTN VSS rdp_dac_load"

OPERATING = """.control
op
let output = v(outp) - v(outn)
echo "output_v = $&output"
{prints}
.endc
.end
"""


# simulation

# The control section is replaced whole or edited in place, and every edit
# must find its text, so that a changed deck cannot pass untested.
def bench(name, folder, cells, seed=None, edits=(), control=None):
    deck = (BENCHES / f"dac8_{name}.sp").read_text().split("\n", 1)[1]
    deck = re.sub(r"^\.include (benches/\S+)$", lambda match: (ROOT / match[1]).read_text(), deck, flags=re.M)
    for old, new in edits:
        if old not in deck:
            raise ValueError(f"dac8_{name}.sp has no '{old}'")
        deck = deck.replace(old, new)
    if control is not None:
        deck = deck[:deck.index(".control")] + control
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return run_deck(folder, header(seed), ".include cells.spice\n" + deck)


def at_code(code, prints=""):
    return {"edits": [("Vbase base 0 0", f"Vbase base 0 {code}")], "control": OPERATING.format(prints=prints)}


# The post-processing cases load the nominal sweep in place of the transient.
# They run an operating point first, since ngspice in batch mode reports an
# error when no analysis has run.
def loaded(name, raw):
    indent = INDENT[name]
    return (f"{indent}{TRANSIENT}{indent}linearize\n", f"{indent}op\n{indent}load {raw}\n")


# code 0 operating point

# A source in series with the load reads the full-scale current.
def with_load_source(cells):
    assert LOAD_LINE in cells
    return cells.replace(LOAD_LINE, "Xload LOAD OUTP LOAD OUTN VSS rdp_dac_load\nVload VDD LOAD 0")


CODE_ZERO_PRINTS = "\n".join([echo("idd_a", "-i(vdd)"), echo("load_a", "i(v.xdut.xcore.vload)")]
                             + [echo(f"{node}_{segment}_v", f"v(xdut.{'xcore.' if node == 'e' else ''}{node}_{segment})")
                                for segment in SEGMENTS for node in ("bp", "bn", "e")])


# raw files

def read_raw(path):
    head, values = path.read_text().split("Values:\n")
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    numbers = values.split()
    width = len(names) + 1
    points = [numbers[start:start + width] for start in range(0, len(numbers), width)]
    return head, names, points


def column(raw, name):
    _, names, points = raw
    index = names.index(name) + 1
    return [float(point[index]) for point in points]


def planted(raw, path, name, code, value):
    head, names, points = raw
    index = names.index(name) + 1
    lines = []
    for number, point in enumerate(points):
        values = list(point)
        if number == code:
            values[index] = repr(value)
        lines.append(f" {values[0]}\t{values[1]}\n" + "".join(f"\t{text}\n" for text in values[2:]))
    path.write_text(head + "Values:\n" + "\n".join(lines))
    return path


# fixtures

@pytest.fixture(scope="module")
def cells():
    return netlist()


# The sample and its two operating points run the same netlist with the same
# seed, so they draw the same mismatch.
@pytest.fixture(scope="module")
def runs(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("static")
    write = [("linearize\n", "linearize\nset filetype=ascii\nwrite linearized.raw\n")]
    cases = {"nominal": ("static", cells, None, {"edits": write}),
             "sample": ("static", cells, SEED, {}),
             "soa": ("soa", cells, None, {}),
             "code127": ("static", cells, SEED, at_code(127)),
             "code128": ("static", cells, SEED, at_code(128)),
             "code0": ("static", with_load_source(cells), None, at_code(0, CODE_ZERO_PRINTS))}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(bench, case[0], folder / name, case[1], case[2], **case[3])
                   for name, case in cases.items()}
    futures["raw"] = folder / "nominal" / "linearized.raw"
    return futures


@pytest.fixture(scope="module")
def nominal_raw(runs):
    runs["nominal"].result()
    return read_raw(runs["raw"])


# planted cases

# The planted emitter is lowered at code 0 only, where OUTN sits at VDD, so
# its worst lies on OUTN, which the loop's starting value on OUTP does not see.
# B0 carries a sixteenth of a segment and sits 0.08 V above the lowest
# emitter, so the shift is 0.15 V.
SHIFT = 0.15

# thin-oxide loops, over VSS and over the unit gates
NET_LISTS = re.findall(r"^ *foreach net (.+)$", (BENCHES / "dac8_soa.sp").read_text(), re.M)
THIN_OXIDE_PLANTS = {"over_vss": (0, 1.0), "over_gates": (1, -0.8)}


def soa_edits(raw, reverse=False):
    edits = [("foreach current $&iref 0", "foreach current $&iref"), loaded("soa", raw)]
    for nets in dict.fromkeys(NET_LISTS):
        order = " ".join(reversed(nets.split())) if reverse else nets
        edits.append((f"foreach net {nets}\n", f"foreach net {order}\n"))
    return edits


def inl_edits(raw, shift):
    moved = f"let output[100] = output[0] + {100 + shift} * (output[255] - output[0]) / 255\n"
    return [loaded("static", raw), ("let codes = vector(256)\n", "let codes = vector(256)\n" + moved)]


INL_SHIFTS = (1.02, -1.02, 0.98, -0.98)
SPREAD_MARGINS = (0.98, 1.02)


@pytest.fixture(scope="module")
def processed(runs, nominal_raw, cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("processed")
    raw = runs["raw"]
    spread = runs["nominal"].result()["idd_spread_ua"][0] * 1e-6
    cases = {}
    for segment in ("t01", "b0"):
        name = f"v(xdut.xcore.e_{segment})"
        lowered = column(nominal_raw, name)[0] - SHIFT
        path = planted(nominal_raw, folder / f"segment_{segment}.raw", name, 0, lowered)
        cases[f"segment_{segment}"] = ("soa", soa_edits(path))
    for loop, (index, level) in THIN_OXIDE_PLANTS.items():
        net = NET_LISTS[index].split()[-1]
        path = planted(nominal_raw, folder / f"{loop}.raw", f"v({net})", 0, level)
        for reverse in (False, True):
            cases[f"{loop}_{reverse}"] = ("soa", soa_edits(path, reverse))
    for shift in INL_SHIFTS:
        cases[f"inl_{shift}"] = ("static", inl_edits(raw, shift))
    for margin in SPREAD_MARGINS:
        cases[f"spread_{margin}"] = ("static", [loaded("static", raw),
                                                (".param unit=3.92u", f".param unit={margin * spread / 0.25:.6e}")])
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(bench, deck, folder / name, cells, edits=edits)
                   for name, (deck, edits) in cases.items()}
    return futures


# second simulation

# Seed 17 gives the midscale step -0.14 LSB of DNL. The transient leaves a few
# thousandths of an LSB at the end of each hold, so the tolerance is 0.01 LSB,
# which a factor of 2 or a swapped sign misses by more than ten times.
def test_midscale_step_matches_separate_operating_points(runs):
    sample = runs["sample"].result()
    lsb = sample["lsb_mv"][0] / 1e3
    step = runs["code128"].result()["output_v"][0] - runs["code127"].result()["output_v"][0]
    separate = step / lsb - 1
    assert abs(separate) > 0.1
    assert sample["midscale_dnl_lsb"] == [pytest.approx(separate, abs=0.01)]


def test_midscale_step_lies_within_the_printed_extremes(runs):
    sample = runs["sample"].result()
    low, high = sample["dnl_lsb"]
    assert low <= sample["midscale_dnl_lsb"][0] <= high


# hand calculation

# The load carries the full-scale current. The rest of the supply current,
# IREF and the drivers with their bias, is read at code 0 and taken off the
# bench's supply current. The tolerance of 0.2 % tells 255 steps from 256.
def test_lsb_matches_load_and_full_scale_current(runs):
    nominal, code_zero = runs["nominal"].result(), runs["code0"].result()
    load = side_resistance(segments(built("rdp_dac_load", ".spice").read_text(), "rdp_dac_load")["A"],
                           sheet_resistance(), rppd_ends())
    full_scale = nominal["idd_ma"][0] / 1e3 - (code_zero["idd_a"][0] - code_zero["load_a"][0])
    assert full_scale == pytest.approx(code_zero["load_a"][0], rel=0.001)
    hand = 2 * load * full_scale / 255
    assert nominal["lsb_mv"][0] / 1e3 == pytest.approx(hand, rel=0.002)


# At code 0 the off switches have their collectors on OUTN at VDD, and each
# emitter lies a Vbe below the high base, which its driver holds an offset
# below VDD.
def test_off_switch_vce_matches_offset_plus_vbe(runs):
    code_zero = runs["code0"].result()
    assert code_zero["output_v"][0] < 0
    hand = max(base_offset(code_zero, segment) + on_vbe(code_zero, segment) for segment in SEGMENTS)
    assert 0.25 < min(base_offset(code_zero, segment) for segment in SEGMENTS)
    assert runs["soa"].result()["vce_max_v"][0] == pytest.approx(hand, abs=0.001)


def test_iref_zero_leaves_the_thin_oxide_near_ground(runs):
    running, zero = runs["soa"].result()["vds_lv_max_v"]
    assert zero < 0.1 < running


# worst case in either place or order

def largest_vce(raw):
    outputs = [column(raw, "v(outp)"), column(raw, "v(outn)")]
    emitters = [column(raw, f"v(xdut.xcore.e_{segment})") for segment in SEGMENTS]
    return max(high - low for output in outputs for emitter in emitters for high, low in zip(output, emitter))


@pytest.mark.parametrize("segment", ["t01", "b0"])
def test_soa_finds_the_worst_segment_in_either_place(nominal_raw, processed, segment):
    at_zero = max(column(nominal_raw, "v(outp)")[0], column(nominal_raw, "v(outn)")[0])
    hand = at_zero - column(nominal_raw, f"v(xdut.xcore.e_{segment})")[0] + SHIFT
    assert hand > largest_vce(nominal_raw) + 0.05
    assert processed[f"segment_{segment}"].result()["vce_max_v"] == [pytest.approx(hand, abs=1e-5)]


# Each loop's last net is raised or held below ground at code 0. The net held
# below ground lies further from the unit gates than from VSS, which only the
# loop over the unit gates sees.
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("loop", list(THIN_OXIDE_PLANTS))
def test_soa_finds_the_worst_thin_oxide_node_in_either_order(nominal_raw, runs, processed, loop, reverse):
    assert len(NET_LISTS) == 2
    level = THIN_OXIDE_PLANTS[loop][1]
    hand = level if level > 0 else column(nominal_raw, "v(xdut.xcore.vb)")[0] - level
    assert hand > runs["soa"].result()["vds_lv_max_v"][0] + 0.2
    assert processed[f"{loop}_{reverse}"].result()["vds_lv_max_v"] == [pytest.approx(hand, abs=1e-5)]


# inl pass flag

# One code is set a shift in LSB off the end-point line, which the end codes
# do not see, so the largest INL is the shift itself.
@pytest.mark.parametrize("shift", INL_SHIFTS)
def test_inl_just_past_one_lsb_fails_the_flag(processed, shift):
    values = processed[f"inl_{shift}"].result()
    extreme = values["inl_lsb"][1] if shift > 0 else values["inl_lsb"][0]
    assert extreme == pytest.approx(shift, abs=1e-4)
    assert values["inl_ok"] == [1.0 if abs(shift) < 1 else 0.0]


# supply spread guard

@pytest.mark.parametrize("margin", SPREAD_MARGINS)
def test_supply_spread_just_past_the_limit_fails(runs, processed, margin):
    spread = runs["nominal"].result()["idd_spread_ua"][0]
    assert spread > 0
    if margin < 1:
        with pytest.raises(RuntimeError, match="spread_failed"):
            processed[f"spread_{margin}"].result()
    else:
        assert processed[f"spread_{margin}"].result()["idd_spread_ua"] == [pytest.approx(spread)]


# broken inputs

@pytest.mark.parametrize("name", ["static", "soa"])
def test_missing_cell_fails(tmp_path, name):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        bench(name, tmp_path, netlist(leave_out=("rdp_dac_bias",)))


@pytest.mark.parametrize("name", ["static", "soa"])
def test_garbled_netlist_fails(cells, tmp_path, name):
    garbled = cells.replace(LOAD_LINE, "Xload VDD OUTP VDD rdp_dac_load")
    assert garbled != cells
    with pytest.raises(RuntimeError, match="too few nodes"):
        bench(name, tmp_path, garbled)


# A transient over the first eight codes gives eight samples, and one with a
# step of a 64th of a hold gives 449.
@pytest.mark.parametrize("step", ["hold", "hold / 64"])
@pytest.mark.parametrize("name", ["static", "soa"])
def test_sample_count_other_than_256_fails(cells, tmp_path, name, step):
    indent = INDENT[name]
    edits = [("let stop = 256 * hold - edge", "let stop = 8 * hold - edge"),
             (f"{indent}{TRANSIENT}", f"{indent}let step = {step}\n{indent}tran $&step $&stop $&start 1n\n")]
    with pytest.raises(RuntimeError, match="samples_failed"):
        bench(name, tmp_path, cells, edits=edits)
