from concurrent.futures import ThreadPoolExecutor
import math
import re

import pytest

from conftest import ROOT, RUNS_AT_ONCE, built
from dac_cells import MODELS, SEGMENTS, edited_run, lowered, netlist
from test_rppd_hand import rppd_ends, segments, sheet_resistance, side_resistance

BENCH = ROOT / "benches" / "dac" / "settle.sp"

# carry edges and the delay of their 50 % points, ns
EDGES = (130, 180)
HALF_EDGE = 0.05

LSB_PRINT = 'echo "lsb_mv = $&lsb_mv"\n'
VCE_PRINT = 'echo "vce_max_v = $&vce_max"\n'


# simulation

def bench(folder, cells, edits=(), corner="tt"):
    return edited_run(BENCH, folder, cells, edits, corner)


# planted cases

# The lowered segment's own collector-emitter voltage is printed beside the
# bench's largest.
def lowered_with_print(segment):
    return [(VCE_PRINT, VCE_PRINT + "".join(
        f"let vce_planted = v({side}) - v(xdut.xcore.e_{segment})\n"
        f"meas tran planted max vce_planted from=129n to=229n\n"
        f'echo "planted_v = $&planted"\n' for side in ("outp", "outn")))]


# Every base crossing and every base movement that the bench's loops compare
# is printed as well, so that the test can pick the extremes itself.
CROSSING = "    meas tran crossing when difference=0 cross=1 from=$&start to=$&late\n"
SWITCHING_MOVE = ("      let move = 1e3 * max(highest - max(before, after), min(before, after) - lowest)\n"
                  "      if move > switching_mv\n")
HELD_MOVE = "      let move = 1e3 * max(highest - before, before - lowest)\n      if move > held_mv\n"
LOOP_PRINTS = [(CROSSING, CROSSING + '    let crossing_ps = 1e12 * (crossing - start)\n'
                '    echo "crossing_{$segment}_ps = $&crossing_ps"\n'),
               (SWITCHING_MOVE, SWITCHING_MOVE.replace("      if", '      echo "switching_{$segment}_mv = $&move"\n      if')),
               (HELD_MOVE, HELD_MOVE.replace("      if", '      echo "held_{$segment}_mv = $&move"\n      if'))]

# A slowed line, a kicked base of a segment that switches and one of a held
# segment, each planted once where the bench's loop looks first and once
# where it looks last. The kicks couple a 1 V step into a base 3 ns after
# each carry edge, when every base has settled. The step rises after the up
# step and falls after the down step, so a switching segment takes it on the
# base that is high after the up step, where it leaves the span of the base's
# two levels. That is BN for T13, which turns on, and BP for B0.
SWITCHING = ["t13", "b3", "b2", "b1", "b0"]
HELD = [segment for segment in SEGMENTS if segment not in SWITCHING]
SLOWING = "20f"
KICK = "0.5f"


def planted(slowed, switching, held):
    return [("Xdut d7", f"Cslow xdut.off_{slowed} 0 {SLOWING}\n"
                        "Vkick kick 0 pwl(0 0 133n 0 133.1n 1 183n 1 183.1n 0)\n"
                        f"Ckick_switching xdut.{'bn' if switching == 't13' else 'bp'}_{switching} kick {KICK}\n"
                        f"Ckick_held xdut.bp_{held} kick {KICK}\nXdut d7")] + LOOP_PRINTS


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


# The first planted run lowers T01 and the second B0, the first and the last
# segments of the collector-emitter loop.
@pytest.fixture(scope="module")
def runs(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle")
    cases = {"nominal": (cells, LOOP_PRINTS),
             "first": (lowered(cells, "t01", SHIFT),
                       planted(SWITCHING[0], SWITCHING[-1], HELD[0]) + lowered_with_print("t01")),
             "last": (lowered(cells, "b0", SHIFT),
                      planted(SWITCHING[-1], SWITCHING[0], HELD[-1]) + lowered_with_print("b0")),
             "band_0.48": (cells, band_plant(0.48)),
             "band_0.52": (cells, band_plant(0.52)),
             **{f"load_{farad:.0e}": (cells, capacitors(farad)) for farad in CAPACITANCE},
             "slow": (cells, [], "slow"),
             "slow_10ps": (cells, [("tran 1p 230n 0 100p", "tran 1p 230n 0 10p")], "slow")}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        values = pool.map(lambda name: bench(folder / name, *cases[name]), cases)
    return dict(zip(cases, values))


# worst case over the segments

@pytest.mark.parametrize("case, segment", [("first", "t01"), ("last", "b0")])
def test_vce_finds_the_lowered_segment_in_either_place(runs, case, segment):
    values = runs[case]
    planted = max(values["planted_v"])
    assert planted > runs["nominal"]["vce_max_v"][0] + 0.05
    assert values["vce_max_v"] == [pytest.approx(planted, abs=1e-5)]


def crossings(values, step):
    return {segment: values[f"crossing_{segment}_ps"][step] for segment in SWITCHING}


@pytest.mark.parametrize("case", ["nominal", "first", "last"])
def test_printed_skew_is_the_spread_of_the_crossings(runs, case):
    values = runs[case]
    spreads = [max(crossings(values, step).values()) - min(crossings(values, step).values()) for step in (0, 1)]
    assert values["skew_ps"] == [pytest.approx(spread, abs=0.01) for spread in spreads]


# The slowed line's segment crosses last at both steps, whether it is the
# first or the last that the loop visits.
@pytest.mark.parametrize("case, segment", [("first", SWITCHING[0]), ("last", SWITCHING[-1])])
def test_slowed_line_crosses_last_and_widens_the_skew(runs, case, segment):
    for step in (0, 1):
        times = crossings(runs[case], step)
        assert max(times, key=times.get) == segment
        assert times[segment] > crossings(runs["nominal"], step)[segment] + 10
        assert runs[case]["skew_ps"][step] > runs["nominal"]["skew_ps"][step] + 10


def largest_move(values, kind, segments):
    moves = {segment: max(values[f"{kind}_{segment}_mv"]) for segment in segments}
    return max(moves, key=moves.get), max(moves.values())


@pytest.mark.parametrize("case, switching, held", [("first", SWITCHING[-1], HELD[0]),
                                                   ("last", SWITCHING[0], HELD[-1])])
def test_kicked_bases_set_the_excursions_in_either_place(runs, case, switching, held):
    values, nominal = runs[case], runs["nominal"]
    for kind, group, figure, segment in (("switching", SWITCHING, "base_switching_mv", switching),
                                         ("held", HELD, "base_held_mv", held)):
        worst, move = largest_move(values, kind, group)
        assert worst == segment
        assert values[figure] == [pytest.approx(move, abs=0.001)]
        assert move > nominal[figure][0] + 10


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


# The planted error adds its own area to the glitch, 5 ns at the level and half
# of the 1 ns ramp, since the natural error has settled far below it by then.
@pytest.mark.parametrize("level", [0.48, 0.52])
def test_glitch_grows_by_the_planted_area(runs, level):
    lsb = runs["nominal"]["lsb_mv"][0] * 1e-3
    added = [planted - nominal for planted, nominal in zip(runs[f"band_{level}"]["glitch_pvs"],
                                                           runs["nominal"]["glitch_pvs"])]
    hand = 1e12 * level * lsb * ((HOLD - 5) + RAMP / 2) * 1e-9
    assert added == [pytest.approx(hand, rel=0.02)] * 2


# integration against a 10 ps-step run

# The bench takes solver steps of up to 100 ps away from the carries, and the
# glitch is integrated on the resampled error. A run with every step at most
# 10 ps must agree.
def test_slow_figures_agree_with_a_10_ps_step_run(runs):
    coarse, fine = runs["slow"], runs["slow_10ps"]
    assert coarse["glitch_pvs"] == [pytest.approx(value, rel=0.05) for value in fine["glitch_pvs"]]
    assert coarse["skew_ps"] == [pytest.approx(value, abs=1.0) for value in fine["skew_ps"]]
    assert coarse["settle_ns"] == [pytest.approx(value, rel=0.02) for value in fine["settle_ns"]]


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
