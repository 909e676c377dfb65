from concurrent.futures import ThreadPoolExecutor
import re
from pathlib import Path

import pytest

from conftest import PDK_ROOT, ROOT, built, run_deck
from test_rppd_hand import rppd_ends, segments, sheet_resistance, side_resistance

MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
BENCHES = ROOT / "benches" / "dac"
CORE = ROOT / "design" / "dac8" / "rdp_dac8_core.spice"
PRIMITIVES = ("rdp_unit_array_15x17", "rdp_dac_bias", "rdp_dac_load")
THERMOMETER = [f"t{index:02d}" for index in range(1, 16)]
VDD = 2.5
IREF = 34.2e-6
OFFSET = 0.3
SEED = 1

OPERATING = """.control
op
let output = v(outp) - v(outn)
echo "output_v = $&output"
{prints}
.endc
.end
"""


# simulation

def header(seed=None):
    mismatch = "" if seed is None else "_mismatch"
    lines = [f"* run at tt, {VDD} V, 27 C",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt{mismatch}",
             f".lib {MODELS}/cornerMOShv.lib mos_tt{mismatch}",
             f".lib {MODELS}/cornerRES.lib res_typ{mismatch}",
             f".lib {MODELS}/cornerHBT.lib hbt_typ{mismatch}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [".temp 27", f".param vdd={VDD}"]


# The control section is replaced whole or edited in place, and every edit
# must find its text, so that a changed deck cannot pass untested.
def bench(name, folder, cells, seed=None, edits=(), control=None):
    deck = (BENCHES / f"{name}.sp").read_text().split("\n", 1)[1]
    deck = re.sub(r"^\.include (benches/\S+)$", lambda match: (ROOT / match[1]).read_text(), deck, flags=re.M)
    for old, new in edits:
        if old not in deck:
            raise ValueError(f"{name}.sp has no '{old}'")
        deck = deck.replace(old, new)
    if control is not None:
        deck = deck[:deck.index(".control")] + control
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return run_deck(folder, header(seed), ".include cells.spice\n" + deck)


# Newton's method starts with the code node at zero and then has every base
# jump at once, which it does not survive at midscale, so the node starts at
# the code.
def at_code(code, prints=""):
    edits = [("Vcode code 0 0", f"Vcode code 0 {code}"),
             (".nodeset v(iref)", f".nodeset v(code)={code} v(iref)")]
    return {"edits": edits, "control": OPERATING.format(prints=prints)}


@pytest.fixture(scope="module")
def cells():
    return CORE.read_text() + "".join(built(cell, ".spice").read_text() for cell in PRIMITIVES)


@pytest.fixture(scope="module")
def nominal(cells, tmp_path_factory):
    return bench("static", tmp_path_factory.mktemp("nominal"), cells)


# The sample and its two operating points run the same netlist with the same
# seed, so they draw the same mismatch.
@pytest.fixture(scope="module")
def midscale(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("midscale")
    runs = [("sweep", {}), ("code127", at_code(127)), ("code128", at_code(128))]
    with ThreadPoolExecutor(3) as pool:
        values = pool.map(lambda run: bench("static", folder / run[0], cells, SEED, **run[1]), runs)
    return dict(zip((name for name, _ in runs), values))


@pytest.fixture(scope="module")
def code_zero(cells, tmp_path_factory):
    prints = "\n".join(f"let vbe = v(bp_{segment}) - v(xdut.e_{segment})\necho \"vbe_{segment}_v = $&vbe\""
                       for segment in THERMOMETER + ["b0"])
    return bench("static", tmp_path_factory.mktemp("code_zero"), cells, **at_code(0, prints))


@pytest.fixture(scope="module")
def soa(cells, tmp_path_factory):
    return bench("soa", tmp_path_factory.mktemp("soa"), cells)


def largest_thermometer_vbe(values):
    return max(values[f"vbe_{segment}_v"][0] for segment in THERMOMETER)


# second simulation

# Seed 1 gives the step about 0.01 LSB of DNL, so a factor of 2 or a swapped
# sign misses the tolerance by five times or more.
def test_midscale_step_matches_separate_operating_points(midscale):
    lsb = midscale["sweep"]["lsb_mv"][0] / 1e3
    step = midscale["code128"]["output_v"][0] - midscale["code127"]["output_v"][0]
    separate = step / lsb - 1
    assert abs(separate) > 0.005
    assert midscale["sweep"]["midscale_dnl_lsb"][0] == pytest.approx(separate, abs=0.001)


def test_midscale_step_lies_within_the_printed_extremes(midscale):
    low, high = midscale["sweep"]["dnl_lsb"]
    assert low <= midscale["sweep"]["midscale_dnl_lsb"][0] <= high


# hand calculation

# The supply carries the full-scale current, IREF and the driver bias, which
# mirrors IREF one to one.
def test_lsb_matches_load_and_full_scale_current(nominal):
    load = side_resistance(segments(built("rdp_dac_load", ".spice").read_text(), "rdp_dac_load")["A"],
                           sheet_resistance(), rppd_ends())
    full_scale = nominal["idd_ma"][0] / 1e3 - 2 * IREF
    hand = 2 * load * full_scale / 255
    assert nominal["lsb_mv"][0] / 1e3 == pytest.approx(hand, rel=0.01)


def test_off_switch_vce_matches_offset_plus_vbe(soa, code_zero):
    hand = OFFSET + largest_thermometer_vbe(code_zero)
    assert soa["vce_max_v"][0] == pytest.approx(hand, abs=0.005)


def test_iref_zero_leaves_the_thin_oxide_near_ground(soa):
    running, zero = soa["vds_lv_max_v"]
    assert zero < 0.1 < running


# worst case over the segments

# A segment driven lower than the rest has the largest off-switch Vce, once
# at the first segment the loop visits and once at the last.
@pytest.mark.parametrize("segment, shift", [("t01", 0.1), ("b0", 0.15)])
def test_soa_finds_the_worst_segment_in_either_place(cells, code_zero, tmp_path, segment, shift):
    edits = [(f"Bb{side}_{segment} b{side}_{segment} 0 v = v(vdd) - {{offset}}",
              f"Bb{side}_{segment} b{side}_{segment} 0 v = v(vdd) - {{offset}} - {shift}") for side in "pn"]
    values = bench("soa", tmp_path, cells, edits=edits)
    vbe = code_zero[f"vbe_{segment}_v"][0]
    assert OFFSET + shift + vbe > OFFSET + largest_thermometer_vbe(code_zero) + 0.02
    assert values["vce_max_v"][0] == pytest.approx(OFFSET + shift + vbe, abs=0.005)


# A current forced into the last unit drain that the loop visits lifts it far
# above every other thin-oxide node, and the loop must find it with its net
# list in either order.
PLANTED_DRAIN = "Iplant VDD D_B0 5u\n.ends rdp_dac8_core"
THIN_OXIDE_NETS = ("xdut.xbias.n1 " + " ".join(f"xdut.d_{segment}" for segment in THERMOMETER)
                   + " xdut.d_b3 xdut.d_b2 xdut.d_b1 xdut.d_b0")
PLANTED_PRINT = """  echo "vds_lv_max_v = $&vds_max"
  let planted = vecmax(integer * abs(v(xdut.d_b0)))
  echo "planted_v = $&planted"
"""


@pytest.mark.parametrize("reverse", [False, True])
def test_soa_finds_the_worst_thin_oxide_node_in_either_order(cells, soa, tmp_path, reverse):
    planted_cells = cells.replace(".ends rdp_dac8_core", PLANTED_DRAIN)
    assert planted_cells != cells
    nets = " ".join(reversed(THIN_OXIDE_NETS.split())) if reverse else THIN_OXIDE_NETS
    edits = [(f"foreach net {THIN_OXIDE_NETS}\n", f"foreach net {nets}\n"),
             ('  echo "vds_lv_max_v = $&vds_max"\n', PLANTED_PRINT)]
    values = bench("soa", tmp_path, planted_cells, edits=edits)
    assert values["planted_v"][0] > soa["vds_lv_max_v"][0] + 0.2
    assert values["vds_lv_max_v"] == [pytest.approx(planted) for planted in values["planted_v"]]


# inl pass flag

# One code is moved by a shift in LSB against the end-point line, which the
# end codes do not see, so the largest INL is the shift itself.
@pytest.mark.parametrize("shift, passes", [(1.02, False), (-1.02, False), (0.98, True), (-0.98, True)])
def test_inl_just_past_one_lsb_fails_the_flag(cells, tmp_path, shift, passes):
    moved = f"end\nlet output[100] = output[100] + {shift} * (output[255] - output[0]) / 255\n\n* supply current"
    values = bench("static", tmp_path, cells, edits=[("end\n\n* supply current", moved)])
    extreme = values["inl_lsb"][1] if shift > 0 else values["inl_lsb"][0]
    assert extreme == pytest.approx(shift, abs=0.005)
    assert values["inl_ok"] == [1.0 if passes else 0.0]


# supply spread guard

@pytest.mark.parametrize("margin, fails", [(0.9, True), (1.1, False)])
def test_supply_spread_just_past_the_limit_fails(cells, nominal, tmp_path, margin, fails):
    spread = nominal["idd_spread_ua"][0] * 1e-6
    assert spread > 0
    edits = [(".param unit=3.92u", f".param unit={margin * spread / 0.05:.6e}")]
    if fails:
        with pytest.raises(RuntimeError):
            bench("static", tmp_path, cells, edits=edits)
    else:
        assert bench("static", tmp_path, cells, edits=edits)["idd_spread_ua"] == [pytest.approx(spread * 1e6)]


# broken inputs

@pytest.mark.parametrize("name", ["static", "soa"])
def test_missing_cell_fails(cells, tmp_path, name):
    without_bias = CORE.read_text() + "".join(built(cell, ".spice").read_text()
                                              for cell in PRIMITIVES if cell != "rdp_dac_bias")
    with pytest.raises(RuntimeError):
        bench(name, tmp_path, without_bias)


@pytest.mark.parametrize("name", ["static", "soa"])
def test_garbled_netlist_fails(cells, tmp_path, name):
    garbled = cells.replace("Xload VDD OUTP VDD OUTN VSS rdp_dac_load", "Xload VDD OUTP VDD rdp_dac_load")
    assert garbled != cells
    with pytest.raises(RuntimeError):
        bench(name, tmp_path, garbled)
