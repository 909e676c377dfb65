from concurrent.futures import ThreadPoolExecutor
import re

import pytest

from conftest import ROOT, RUNS_AT_ONCE, built, run_deck
from dac_cells import (DESIGN, SEGMENTS, THERMOMETER, VDD, VDDD, base_offset, driver_line, echo, header, lowered,
                       netlist, on_vbe)
from test_rppd_hand import rppd_ends, segments, sheet_resistance, side_resistance

BENCHES = ROOT / "benches" / "dac"
IREF = 34.2e-6
OFFSET = 0.3
SEED = 1

CORE_ONLY = (".param whole=1", ".param whole=0")
WHOLE_CODES = "foreach code 0 127 128 255\n"

OPERATING = """.control
op
let output = v(outp) - v(outn)
echo "output_v = $&output"
let supply = -i(vdd)
echo "supply_a = $&supply"
{prints}
.endc
.end
"""


# simulation

# The control section is replaced whole, cut before a marker, has a part
# dropped or is edited in place, and every edit must find its text, so that a
# changed deck cannot pass untested.
def bench(name, folder, cells, seed=None, edits=(), control=None, cut=None, drop=None):
    deck = (BENCHES / f"{name}.sp").read_text().split("\n", 1)[1]
    deck = re.sub(r"^\.include (benches/\S+)$", lambda match: (ROOT / match[1]).read_text(), deck, flags=re.M)
    for old, new in edits:
        if old not in deck:
            raise ValueError(f"{name}.sp has no '{old}'")
        deck = deck.replace(old, new)
    if control is not None:
        deck = deck[:deck.index(".control")] + control
    if cut is not None:
        deck = deck[:deck.index(cut)] + ".endc\n.end\n"
    if drop is not None:
        deck = deck[:deck.index(drop[0])] + deck[deck.index(drop[1]):]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return run_deck(folder, header(seed), ".include cells.spice\n" + deck)


# Newton's method starts with the code node at zero and then has every base
# jump at once, which it does not survive at midscale, so the node starts at
# the code.
def core_at_code(code, prints=""):
    edits = [CORE_ONLY, ("Vcode code 0 0", f"Vcode code 0 {code}"),
             (".nodeset v(iref)", f".nodeset v(code)={code} v(iref)")]
    return {"edits": edits, "control": OPERATING.format(prints=prints)}


# The data sources start at zero, which is code 0.
def whole_at_zero(prints=""):
    return {"control": OPERATING.format(prints=prints)}


# planted cases

# A current into one driver's tail larger than the tail sinks pulls that node
# up to the bases, far above every other thin-oxide node.
def lifted_tail(cells, segment):
    line = driver_line(segment)
    planted = line.replace("rdp_dac8_driver", "rdp_dac8_driver_lifted")
    driver = (DESIGN / "rdp_dac8_driver.spice").read_text()
    lifted = (driver.replace("rdp_dac8_driver", "rdp_dac8_driver_lifted")
              .replace(".ends", "Iplant VDD TAIL 30u\n.ends"))
    assert line in cells
    return cells.replace(line, planted) + lifted


CODE_ZERO_PRINTS = "\n".join([echo(f"{node}_{segment}_v", f"v(xdac.{'xcore.' if node == 'e' else ''}{node}_{segment})")
                              for segment in SEGMENTS for node in ("bp", "bn", "e")]
                             + [echo(f"tail_{segment}_v", f"v(xdac.xdriver_{segment}.tail)") for segment in SEGMENTS])


def largest_thermometer_vbe(values):
    return max(values[f"vbe_{segment}_v"][0] for segment in THERMOMETER)


# fixtures

@pytest.fixture(scope="module")
def cells():
    return netlist()


# The sample and its two operating points run the same netlist with the same
# seed, and the sweep runs after the deck is read again without the whole
# DAC, so all three draw the core's mismatch alike.
@pytest.fixture(scope="module")
def runs(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("static")
    vbe_prints = "\n".join(echo(f"vbe_{segment}_v", f"v(bp_{segment}) - v(xdut.e_{segment})")
                           for segment in THERMOMETER + ["b0"])
    cases = {"nominal": ("static", cells, None, {}),
             "sample": ("static", cells, SEED, {}),
             "soa": ("soa", cells, None, {}),
             "code127": ("static", cells, SEED, core_at_code(127)),
             "code128": ("static", cells, SEED, core_at_code(128)),
             "core_zero": ("static", cells, None, core_at_code(0, vbe_prints)),
             "whole_zero": ("static", cells, None, whole_at_zero(CODE_ZERO_PRINTS))}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        return {name: pool.submit(bench, case[0], folder / name, case[1], case[2], **case[3])
                for name, case in cases.items()}


# The worst-case cases run the whole DAC's part of the soa bench alone, or
# the core's part at IREF running alone.
WHOLE_PART = "* core over all codes"
CORE_PART = [CORE_ONLY, ("foreach current $&reference 0\n  reset", "foreach current $&reference\n  reset")]
CORE_DROP = ("* whole dac\n* An output carries", WHOLE_PART)
# B0 carries a sixteenth of a segment, so its emitter sits some 70 mV above
# the others and takes the larger shift.
SEGMENT_SHIFT = {"t01": 0.1, "b0": 0.15}
TAIL_LOOP = "foreach segment {}\n      let vds = abs(v(xdac.xdriver_"
PLANTED_DRAIN = "Iplant VDD D_B0 5u\n.ends rdp_dac8_core"
CORE_NETS = ("xdut.xbias.n1 " + " ".join(f"xdut.d_{segment}" for segment in SEGMENTS))
PLANTED_PRINT = """  echo "vds_lv_max_v = $&vds_max"
  let planted = vecmax(integer * abs(v(xdut.d_b0)))
  echo "planted_v = $&planted"
"""


def segment_list(reverse):
    return " ".join(reversed(SEGMENTS)) if reverse else " ".join(SEGMENTS)


@pytest.fixture(scope="module")
def planted(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("planted")
    cases = {}
    for segment in ("t01", "b0"):
        shifted = lowered(cells, segment, SEGMENT_SHIFT[segment])
        cases[f"whole_segment_{segment}"] = ("soa", shifted, {"cut": WHOLE_PART})
        cases[f"whole_segment_{segment}_op"] = ("static", shifted, whole_at_zero(CODE_ZERO_PRINTS))
        shift = SEGMENT_SHIFT[segment]
        edits = CORE_PART + [(f"Bb{side}_{segment} b{side}_{segment} 0 v = v(vdd) - {{offset}}",
                              f"Bb{side}_{segment} b{side}_{segment} 0 v = v(vdd) - {{offset}} - {shift}")
                             for side in "pn"]
        cases[f"core_segment_{segment}"] = ("soa", cells, {"edits": edits, "drop": CORE_DROP})
    for reverse in (False, True):
        order = segment_list(reverse)
        edits = [(TAIL_LOOP.format(" ".join(SEGMENTS)), TAIL_LOOP.format(order))]
        cases[f"whole_tail_{reverse}"] = ("soa", lifted_tail(cells, "b0"), {"edits": edits, "cut": WHOLE_PART})
        nets = " ".join(reversed(CORE_NETS.split())) if reverse else CORE_NETS
        edits = CORE_PART + [(f"foreach net {CORE_NETS}\n", f"foreach net {nets}\n"),
                             ('  echo "vds_lv_max_v = $&vds_max"\n', PLANTED_PRINT)]
        cases[f"core_drain_{reverse}"] = ("soa", cells.replace(".ends rdp_dac8_core", PLANTED_DRAIN),
                                          {"edits": edits, "drop": CORE_DROP})
    cases["whole_tail_op"] = ("static", lifted_tail(cells, "b0"), whole_at_zero(CODE_ZERO_PRINTS))
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        return {name: pool.submit(bench, case[0], folder / name, case[1], **case[2])
                for name, case in cases.items()}


# second simulation

# Seed 1 gives the step about 0.01 LSB of DNL, so a factor of 2 or a swapped
# sign misses the tolerance by five times or more.
def test_midscale_step_matches_separate_operating_points(runs):
    sweep = runs["sample"].result()
    lsb = sweep["lsb_mv"][0] / 1e3
    step = runs["code128"].result()["output_v"][0] - runs["code127"].result()["output_v"][0]
    separate = step / lsb - 1
    assert abs(separate) > 0.005
    assert sweep["midscale_dnl_lsb"][0] == pytest.approx(separate, abs=0.001)


def test_midscale_step_lies_within_the_printed_extremes(runs):
    low, high = runs["sample"].result()["dnl_lsb"]
    assert low <= runs["sample"].result()["midscale_dnl_lsb"][0] <= high


# The whole DAC's supply is the largest of its four codes, code 0 among them.
def test_whole_supply_is_at_least_the_code_zero_current(runs):
    code_zero = runs["whole_zero"].result()["supply_a"][0]
    assert runs["nominal"].result()["idd_ma"][0] / 1e3 == pytest.approx(code_zero, rel=0.001)
    assert runs["nominal"].result()["idd_ma"][0] / 1e3 >= code_zero * (1 - 1e-6)


# hand calculation

# The core's supply carries the full-scale current, IREF and the driver bias,
# which mirrors IREF one to one.
def test_lsb_matches_load_and_full_scale_current(runs):
    load = side_resistance(segments(built("rdp_dac_load", ".spice").read_text(), "rdp_dac_load")["A"],
                           sheet_resistance(), rppd_ends())
    full_scale = runs["core_zero"].result()["supply_a"][0] - 2 * IREF
    hand = 2 * load * full_scale / 255
    assert runs["nominal"].result()["lsb_mv"][0] / 1e3 == pytest.approx(hand, rel=0.01)


# The driver bias takes a quarter of IDRV, which is IREF, into its diode, and
# each of the 19 tails mirrors the diode two to one, so the whole DAC draws
# 39 quarters of IREF more than the core. The tolerance of 3 % covers the
# mirrors' drain voltages and tells 19 tails from 38 or 10.
def test_whole_supply_exceeds_the_core_by_the_drivers(runs):
    drivers = runs["nominal"].result()["idd_ma"][0] / 1e3 - runs["core_zero"].result()["supply_a"][0]
    assert drivers == pytest.approx(39 * IREF / 4, rel=0.03)


# At code 0 the off switches have their collectors on OUTN at VDD, and each
# emitter lies a Vbe below the high base, which its driver holds an offset
# below VDD. The core's bases sit the bench's offset below VDD.
def test_off_switch_vce_matches_offset_plus_vbe(runs):
    whole = runs["whole_zero"].result()
    assert whole["output_v"][0] < 0
    hand = max(base_offset(whole, segment) + on_vbe(whole, segment) for segment in SEGMENTS)
    assert 0.25 < min(base_offset(whole, segment) for segment in SEGMENTS)
    assert runs["soa"].result()["vce_max_v"][0] == pytest.approx(hand, abs=0.002)
    core_hand = OFFSET + largest_thermometer_vbe(runs["core_zero"].result())
    assert runs["soa"].result()["vce_max_v"][2] == pytest.approx(core_hand, abs=0.005)


# With IREF at zero the unit drains of the core fall to ground, while the
# drivers' tails float up to the logic level less a threshold.
def test_iref_zero_leaves_the_core_drains_near_ground(runs):
    whole_running, whole_zero, core_running, core_zero = runs["soa"].result()["vds_lv_max_v"]
    assert core_zero < 0.1 < core_running
    tails = [runs["whole_zero"].result()[f"tail_{segment}_v"][0] for segment in SEGMENTS]
    assert whole_running >= max(tails) - 1e-6
    assert whole_zero < VDDD


# worst case in either place or order

@pytest.mark.parametrize("segment", ["t01", "b0"])
def test_soa_finds_the_lowered_driver_in_either_place(runs, planted, segment):
    operating = planted[f"whole_segment_{segment}_op"].result()
    hand = VDD - operating[f"e_{segment}_v"][0]
    assert hand > runs["soa"].result()["vce_max_v"][0] + 0.05
    assert planted[f"whole_segment_{segment}"].result()["vce_max_v"][0] == pytest.approx(hand, abs=0.002)


@pytest.mark.parametrize("segment", ["t01", "b0"])
def test_soa_finds_the_worst_core_segment_in_either_place(runs, planted, segment):
    vbe = runs["core_zero"].result()[f"vbe_{segment}_v"][0]
    hand = OFFSET + SEGMENT_SHIFT[segment] + vbe
    assert hand > OFFSET + largest_thermometer_vbe(runs["core_zero"].result()) + 0.02
    assert planted[f"core_segment_{segment}"].result()["vce_max_v"] == [pytest.approx(hand, abs=0.005)]


# The lifted tail is the last driver that the loop visits, and the first once
# the list is reversed.
@pytest.mark.parametrize("reverse", [False, True])
def test_soa_finds_the_lifted_tail_in_either_order(runs, planted, reverse):
    hand = planted["whole_tail_op"].result()["tail_b0_v"][0]
    assert hand > runs["soa"].result()["vds_lv_max_v"][0] + 0.5
    assert planted[f"whole_tail_{reverse}"].result()["vds_lv_max_v"][0] == pytest.approx(hand, abs=0.002)


# A current forced into the last unit drain that the loop visits lifts it far
# above every other thin-oxide node of the core.
@pytest.mark.parametrize("reverse", [False, True])
def test_soa_finds_the_worst_core_drain_in_either_order(runs, planted, reverse):
    values = planted[f"core_drain_{reverse}"].result()
    assert values["planted_v"][0] > runs["soa"].result()["vds_lv_max_v"][2] + 0.2
    assert values["vds_lv_max_v"] == [pytest.approx(values["planted_v"][0])]


# inl pass flag

# One code is moved by a shift in LSB against the end-point line, which the
# end codes do not see, so the largest INL is the shift itself. The whole
# DAC is solved at one code only, since these cases read the core's sweep.
@pytest.mark.parametrize("shift, passes", [(1.02, False), (-1.02, False), (0.98, True), (-0.98, True)])
def test_inl_just_past_one_lsb_fails_the_flag(cells, tmp_path, shift, passes):
    moved = (f"end\nlet output[100] = output[100] + {shift} * (output[255] - output[0]) / 255\n\n"
             "* supply current of the core")
    edits = [(WHOLE_CODES, "foreach code 0\n"), ("end\n\n* supply current of the core", moved)]
    values = bench("static", tmp_path, cells, edits=edits)
    extreme = values["inl_lsb"][1] if shift > 0 else values["inl_lsb"][0]
    assert extreme == pytest.approx(shift, abs=0.005)
    assert values["inl_ok"] == [1.0 if passes else 0.0]


# supply spread guard

@pytest.mark.parametrize("margin, fails", [(0.9, True), (1.1, False)])
def test_supply_spread_just_past_the_limit_fails(cells, runs, tmp_path, margin, fails):
    spread = runs["nominal"].result()["idd_spread_ua"][0] * 1e-6
    assert spread > 0
    edits = [(WHOLE_CODES, "foreach code 0\n"), (".param unit=3.92u", f".param unit={margin * spread / 0.05:.6e}")]
    if fails:
        with pytest.raises(RuntimeError, match="spread_failed"):
            bench("static", tmp_path, cells, edits=edits)
    else:
        assert bench("static", tmp_path, cells, edits=edits)["idd_spread_ua"] == [pytest.approx(spread * 1e6)]


# broken inputs

@pytest.mark.parametrize("cell", ["rdp_dac_bias", "rdp_dac8_driver"])
@pytest.mark.parametrize("name", ["static", "soa", "agree"])
def test_missing_cell_fails(tmp_path, name, cell):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        bench(name, tmp_path, netlist(leave_out=(cell,)))


@pytest.mark.parametrize("name", ["static", "soa", "agree"])
def test_garbled_netlist_fails(cells, tmp_path, name):
    garbled = cells.replace("Xload VDD OUTP VDD OUTN VSS rdp_dac_load", "Xload VDD OUTP VDD rdp_dac_load")
    assert garbled != cells
    with pytest.raises(RuntimeError, match="too few nodes"):
        bench(name, tmp_path, garbled)
