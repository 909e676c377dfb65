from concurrent.futures import ThreadPoolExecutor
import math
import re

import pytest

from conftest import ROOT, RUNS_AT_ONCE, built, run_deck
from dac_cells import MODELS, SEGMENTS, header, lowered, netlist
from test_rppd_hand import rppd_ends, segments, sheet_resistance, side_resistance

BENCH = ROOT / "benches" / "dac" / "settle.sp"

# carry edges and the delay of their 50 % points, ns
EDGES = (130, 180)
HALF_EDGE = 0.05

LSB_PRINT = 'echo "lsb_mv = $&lsb_mv"\n'
VCE_PRINT = 'echo "vce_max_v = $&vce_max"\n'


# simulation

# Every edit must find its text, so that a changed deck cannot pass untested.
def bench(folder, cells, edits=()):
    deck = BENCH.read_text().split("\n", 1)[1]
    for old, new in edits:
        if old not in deck:
            raise ValueError(f"settle.sp has no '{old}'")
        deck = deck.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return run_deck(folder, header(), ".include cells.spice\n" + deck)


# planted cases

# The lowered segment's own collector-emitter voltage is printed beside the
# bench's largest.
def lowered_with_print(cells, segment, shift):
    edits = [(VCE_PRINT, VCE_PRINT + "".join(
        f"let vce_planted = v({side}) - v(xdut.xcore.e_{segment})\n"
        f"meas tran planted max vce_planted from=129n to=229n\n"
        f'echo "planted_v = $&planted"\n' for side in ("outp", "outn")))]
    return lowered(cells, segment, shift), edits


# A planted error of a level in LSB starts 5 ns after each edge, holds until
# HOLD and falls to zero over RAMP, upward at the first step and downward at
# the second.
HOLD = 10
RAMP = 1


def band_plant(level):
    lines = []
    for edge, sign in zip(EDGES, "+-"):
        rise, fall, end = edge + 5, edge + HOLD, edge + HOLD + RAMP
        lines.append(f"let output = output {sign} {level} * lsb * ((time gt {rise}n) * (time lt {fall}n)"
                     f" + (time ge {fall}n) * (time lt {end}n) * ({end}n - time) / {RAMP}n)\n")
    return [(LSB_PRINT, LSB_PRINT + "".join(lines))]


def capacitors(farad):
    return [("Xdut d7", f"Cplant_p outp 0 {farad}\nCplant_n outn 0 {farad}\nXdut d7")]


# The segments visited first and last peak about 0.07 and 0.11 V below the
# worst one, so the shift is 0.2 V.
SHIFT = 0.2
CAPACITANCE = (30e-12, 50e-12)


@pytest.fixture(scope="module")
def cells():
    return netlist()


@pytest.fixture(scope="module")
def runs(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle")
    cases = {"nominal": (cells, []),
             "lowered_t01": lowered_with_print(cells, "t01", SHIFT),
             "lowered_b0": lowered_with_print(cells, "b0", SHIFT),
             "band_0.48": (cells, band_plant(0.48)),
             "band_0.52": (cells, band_plant(0.52)),
             **{f"load_{farad:.0e}": (cells, capacitors(farad)) for farad in CAPACITANCE}}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        values = pool.map(lambda name: bench(folder / name, *cases[name]), cases)
    return dict(zip(cases, values))


# worst case over the segments

@pytest.mark.parametrize("segment", ["t01", "b0"])
def test_vce_finds_the_lowered_segment_in_either_place(runs, segment):
    values = runs[f"lowered_{segment}"]
    planted = max(values["planted_v"])
    assert planted > runs["nominal"]["vce_max_v"][0] + 0.05
    assert values["vce_max_v"] == [pytest.approx(planted, abs=1e-5)]


# settling band

# Just outside the band the last exit is on the ramp, where the planted error
# falls to half an LSB, and just inside it the settling is untouched. The
# natural error left 10 ns after the second edge moves the exit by about
# 15 ps, hence the tolerance.
@pytest.mark.parametrize("level", [0.48, 0.52])
def test_settling_follows_a_level_either_side_of_the_band(runs, level):
    values = runs[f"band_{level}"]
    if level > 0.5:
        hand = HOLD - HALF_EDGE + RAMP * (1 - 0.5 / level)
        assert values["settle_ns"] == [pytest.approx(hand, abs=0.02)] * 2
    else:
        assert values["settle_ns"] == pytest.approx(runs["nominal"]["settle_ns"], abs=0.002)


# hand calculation

# Zero-bias collector capacitance of one npn13G2 at Nx=1 and typical factors,
# the sum of cbco, cjc and cjcp.
def collector_capacitance():
    text = (MODELS / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    model = re.search(r"^\.subckt npn13G2 .*?^\.ends", text, re.S | re.M)
    total = 0.0
    for name in ("cbco", "cjc", "cjcp"):
        found = re.search(rf"^\+\s*{name}\s*=\s*'([0-9.eE+-]+)\*\(Nx\*0\.25\)(?:\*\*([0-9.]+))?", model.group(0), re.M)
        if found is None:
            raise ValueError(f"npn13G2 has no {name} of the expected form")
        total += float(found[1]) * 0.25 ** float(found[2] or 1)
    return total


# settle_ns = delay + R C ln(step / band), with the step one LSB and the band
# half of it. The carry glitch moves the settling by up to a few tenths of a
# nanosecond, as much as R C at a few picofarad but alike at both capacitors,
# so the difference of two large ones is compared. At 80 pF the code 255 level
# at 79 ns has not settled and the LSB comes out 1 % low.
def test_settling_change_matches_load_times_capacitance(runs):
    load = side_resistance(segments(built("rdp_dac_load", ".spice").read_text(), "rdp_dac_load")["A"],
                           sheet_resistance(), rppd_ends())
    small, large = (runs[f"load_{farad:.0e}"]["settle_ns"] for farad in CAPACITANCE)
    step, band = 1.0, 0.5
    hand = 1e9 * load * (CAPACITANCE[1] - CAPACITANCE[0]) * math.log(step / band)
    intrinsic = 1e12 * load * len(SEGMENTS) * collector_capacitance()
    change = [late - early for early, late in zip(small, large)]
    assert change == [pytest.approx(hand, rel=0.1)] * 2, (
        f"changes {change} ns against {hand:.3f} ns, intrinsic tau {intrinsic:.1f} ps")


# broken inputs

def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench(tmp_path, netlist(leave_out=("rdp_dac8_driver_bias",)))


def test_garbled_netlist_fails(cells, tmp_path):
    garbled = cells.replace("Xload VDD OUTP VDD OUTN VSS rdp_dac_load", "Xload VDD OUTP VDD rdp_dac_load")
    assert garbled != cells
    with pytest.raises(RuntimeError):
        bench(tmp_path, garbled)
