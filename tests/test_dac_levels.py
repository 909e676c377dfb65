from concurrent.futures import ThreadPoolExecutor
import math
import re
import statistics

import pytest

from conftest import ROOT, RUNS_AT_ONCE
from test_dac_static import DESIGN, SEGMENTS, THERMOMETER, VDDD, WHOLE_CODES, bench, netlist
from test_rppd_hand import rppd_ends, sheet_resistance, side_resistance, sizes

BENCHES = ROOT / "benches" / "dac"
CORE_DRIVE = (BENCHES / "core_drive.sp").read_text()
SWEEP_PARAMETERS = dict(re.findall(r"^\.param (\w+)=(\S+)$", (BENCHES / "levels_sweep.sp").read_text(), re.M))
SWITCHING = {match[1]: float(match[2]) for match in
             re.finditer(r"^Bon_(t\d\d) on_t\d\d 0 v = thermometer\(v\(code\), ([\d.]+)\)$", CORE_DRIVE, re.M)}
BINARY = {match[1]: int(match[2]) for match in
          re.finditer(r"^Bon_(b\d) on_b\d 0 v = binary\(v\(code\), (\d+)\)$", CORE_DRIVE, re.M)}
MIDSCALE = 127.5
BENCH_LEVELS = (0.3, 0.3, 0.3, 0.3)
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19
SEED = 1
SWEEP = "dc vcode 0 255 0.125"
SEGMENT_LIST = "foreach segment " + " ".join(SEGMENTS)


# made-up cells

# A segment's levels are the high levels of its P and N sides below VDD and
# then their drives, in V. The code is 0 while D7 is low and 255 while it is
# high. Each driver's common resistor drops 0.5 V at code 0 and the given
# change in % more at code 255.
def made_up_dac(levels=None, changes=None, leave_out=()):
    levels, changes = levels or {}, changes or {}
    lines = [".subckt rdp_dac8 d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vdd vddd vss",
             "Riref iref vss 10k", "Routp outp vss 10k", "Routn outn vss 10k"]
    for segment in SEGMENTS:
        offset_p, offset_n, drive_p, drive_n = levels.get(segment, BENCH_LEVELS)
        sources = {f"bp_{segment}": f"v(vdd) - {offset_p} - {drive_p} * v(d7) / {VDDD}",
                   f"bn_{segment}": f"v(vdd) - {offset_n} - {drive_n} * (1 - v(d7) / {VDDD})",
                   f"drop_{segment}": f"v(vdd) - 0.5 - {0.005 * changes.get(segment, 0)} * v(d7) / {VDDD}"}
        lines += [f"B{node} {node} vss v = {expression}" for node, expression in sources.items()
                  if node not in leave_out]
        lines.append(f"Xdriver_{segment} drop_{segment} vss rdp_made_up_driver")
    lines += [".ends rdp_dac8", ".subckt rdp_made_up_driver drop vss", "Vcommon drop common 0",
              "Rcommon common vss 1meg", ".ends rdp_made_up_driver"]
    return "\n".join(lines) + "\n"


def weight(segment):
    return BINARY.get(segment, 16)


# The made-up core steers each segment linearly with the difference of its
# bases, one millivolt a unit at the bench's levels. Its supply steps by
# supply_step when T13 turns on.
def made_up_core(errors=None, supply_step=0.0):
    errors = errors or {}
    pins = " ".join(f"bp_{segment} bn_{segment}" for segment in SEGMENTS)
    steering = " + ".join(f"{weight(segment) + errors.get(segment, 0)} * (v(bn_{segment}) - v(bp_{segment}))"
                          for segment in SEGMENTS)
    return "\n".join([f".subckt rdp_dac8_core {pins} outp outn iref idrv vdd vss",
                      "Riref iref vss 10k", "Ridrv idrv vss 10k", "Boutn outn vss v = v(vdd) - 0.2",
                      f"Boutp outp vss v = v(vdd) - 0.2 + ({steering}) / 600",
                      f"Bsupply vdd vss i = 1e-3 + {supply_step} * (v(bn_t13) - v(bp_t13) + 0.3) / 0.6",
                      ".ends rdp_dac8_core"]) + "\n"


# hand calculation on the made-up cells

def is_on(segment, code):
    if segment in BINARY:
        return code // BINARY[segment] % 2
    return int(code > SWITCHING[segment])


def transfer(levels=None, errors=None):
    levels, errors = levels or {}, errors or {}
    outputs = []
    for code in range(256):
        total = 0.0
        for segment in SEGMENTS:
            offset_p, offset_n, drive_p, drive_n = levels.get(segment, BENCH_LEVELS)
            on = is_on(segment, code)
            difference = -offset_n - drive_n * (1 - on) + offset_p + drive_p * on
            total += (weight(segment) + errors.get(segment, 0)) * difference / 600
        outputs.append(total)
    return outputs


def linearity(outputs):
    lsb = (outputs[255] - outputs[0]) / 255
    dnl = [(outputs[code + 1] - outputs[code]) / lsb - 1 for code in range(255)]
    inl = [(output - outputs[0]) / lsb - code for code, output in enumerate(outputs)]
    return {"lsb": lsb, "dnl": dnl, "inl": inl,
            "offset_pct": 100 * (outputs[0] + outputs[255]) / (outputs[255] - outputs[0])}


def group(segment):
    if segment in BINARY:
        return "binary"
    if SWITCHING[segment] == MIDSCALE:
        return "middle"
    return "early" if SWITCHING[segment] < MIDSCALE else "late"


# levels of the sweep deck's shifts, each group's sign times the shift and the
# N side's times sides as well
def shifted_levels(settings):
    levels = {}
    for segment in SEGMENTS:
        sign = settings.get(group(segment), 0)
        sides = settings.get("sides", 1)
        offset = sign * settings.get("offset_shift", 0)
        drive = sign * settings.get("drive_shift", 0)
        levels[segment] = (0.3 + offset, 0.3 + sides * offset, 0.3 + drive, 0.3 + sides * drive)
    return levels


def sweep_settings(settings):
    return [(f".param {name}={SWEEP_PARAMETERS[name]}\n", f".param {name}={value}\n")
            for name, value in settings.items()]


def rms(values):
    return math.sqrt(sum(value ** 2 for value in values) / len(values))


# fixtures

# The static bench solves its whole DAC at code 0 alone to save time. Its
# sample is drawn when the deck is read, so the sweep sees the same one.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("levels")
    cells = netlist()
    leak = sweep_settings({"middle": 1, "drive_shift": -0.2})
    cases = {"levels_static": ("levels_static", SEED, {}),
             "static": ("static", SEED, {"edits": [(WHOLE_CODES, "foreach code 0\n")]}),
             "leak": ("levels_sweep", None, {"edits": leak}),
             "levels": ("levels", None, {})}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        return {name: pool.submit(bench, case[0], folder / name, cells, case[1], **case[2])
                for name, case in cases.items()}


# the code order

def test_switching_order_is_read_whole():
    assert sorted(SWITCHING) == THERMOMETER
    assert sorted(SWITCHING.values()) == [16 * index - 0.5 for index in range(1, 16)]
    assert BINARY == {"b3": 8, "b2": 4, "b1": 2, "b0": 1}
    assert [group(segment) for segment in SEGMENTS].count("early") == 7


# levels: hand calculation

# The thermometer segments' mean levels lie 2 mV either side of their own mean
# seven times each, so their sigma is 2 mV. The binary segments lie 20 mV off
# and must not count.
def test_levels_sigmas_match_the_made_up_levels(tmp_path):
    deviations = [0.002, -0.002] * 7 + [0.0]
    levels, changes = {}, {}
    for index, segment in enumerate(SEGMENTS):
        mean = 0.305 + deviations[index] if segment in THERMOMETER else 0.325
        side = 0.0001 * (index % 5 - 2)
        drive = 0.0003 * (index % 4) - 0.0005 * (index % 3)
        levels[segment] = tuple(round(value, 6) for value in
                                (mean + side, mean - side, 0.3 + drive, 0.301 - 0.5 * drive + side))
        changes[segment] = 0.1 * (index % 3 - 1) + 0.05
    values = bench("levels", tmp_path, made_up_dac(levels, changes))

    rows = [levels[segment] for segment in SEGMENTS]
    drives = [drive for row in rows[:15] for drive in row[2:]]
    margins = [(offset_n + drive_n - offset_p, offset_p + drive_p - offset_n)
               for offset_p, offset_n, drive_p, drive_n in rows]
    assert values["offset_sigma_mv"] == [pytest.approx(2.0, rel=1e-5)]
    assert values["drive_sigma_mv"] == [pytest.approx(1e3 * statistics.stdev(drives), rel=1e-5)]
    assert values["margin_sigma_mv"] == [pytest.approx(1e3 * statistics.stdev(
        [margin for pair in margins[:15] for margin in pair]), rel=1e-5)]
    assert values["offset_sides_sigma_mv"] == [pytest.approx(1e3 * rms([row[0] - row[1] for row in rows]), rel=1e-5)]
    assert values["drive_sides_sigma_mv"] == [pytest.approx(1e3 * rms([row[2] - row[3] for row in rows]), rel=1e-5)]
    assert values["margin_sides_sigma_mv"] == [pytest.approx(1e3 * rms([zero - full for zero, full in margins]),
                                                             rel=1e-5)]
    assert values["common_change_sigma_pct"] == [pytest.approx(rms(changes.values()), rel=1e-5)]
    assert values["offset_p_t02_mv"] == [pytest.approx(1e3 * levels["t02"][0], rel=1e-6)]
    assert values["drive_n_b1_mv"] == [pytest.approx(1e3 * levels["b1"][3], rel=1e-6)]


# The binary segments' switches draw less base current, which raises their
# high levels by its change through the common and side resistors and their
# drive by its change through the side resistor alone.
def test_binary_levels_follow_the_driver_resistors(runs):
    values = runs["levels"].result()
    driver = (DESIGN / "rdp_dac8_driver.spice").read_text()
    common, side = (side_resistance([sizes(re.search(rf"^{name} .*$", driver, re.M)[0])],
                                    sheet_resistance(), rppd_ends()) for name in ("XRC", "XRP"))
    offset = values["offset_p_t13_mv"][0] - values["offset_p_b0_mv"][0]
    drive = values["drive_p_b0_mv"][0] - values["drive_p_t13_mv"][0]
    assert offset > 1
    assert offset / drive == pytest.approx((common + side) / side, rel=0.01)
    assert values["offset_spread_mv"] == [pytest.approx(offset, abs=2e-3)]
    assert max(values[f"{name}_sigma_mv"][0] for name in ("offset", "drive", "margin")) < 1e-3


# levels: extremes in either place

# The first and the last level of the list take the extremes, once each way.
@pytest.mark.parametrize("high_first", [True, False])
def test_levels_spread_takes_the_extremes_in_either_place(tmp_path, high_first):
    first, last = (0.003, -0.001) if high_first else (-0.001, 0.003)
    levels = {"t01": (0.3 + first, 0.3, 0.3 + first / 2, 0.3), "b0": (0.3, 0.3 + last, 0.3, 0.3 + last / 2)}
    values = bench("levels", tmp_path, made_up_dac(levels))
    assert values["offset_spread_mv"] == [pytest.approx(4.0, rel=1e-5)]
    assert values["drive_spread_mv"] == [pytest.approx(2.0, rel=1e-5)]


# sweep: hand calculation

# T13's low levels raised by 0.2 V leave its off switch 0.1 V below the on
# one, so that it takes an ideal pair's share of the segment in either state.
# Two such shares of 16 units leave the midscale step and the full scale. The
# kit's npn13G2 leaks some 16 % more than the ideal pair at a segment's
# current, so the tolerance is 25 %. Half the shift leaks some 50 times less,
# and the other sign leaks nothing. Both sides leak alike, which leaves the
# offset at zero.
def test_leaking_middle_segment_matches_the_ideal_pair(runs):
    values = runs["leak"].result()
    share = 1 / (1 + math.exp((0.3 - 0.2) / THERMAL_VOLTAGE))
    hand = -32 * share * 254 / (255 - 32 * share)
    assert values["midscale_dnl_lsb"] == [pytest.approx(hand, rel=0.25)]
    assert values["midscale_inl_lsb"] == [pytest.approx(values["midscale_dnl_lsb"][0] / 2, rel=1e-4)]
    assert values["offset_pct"] == [pytest.approx(0, abs=1e-4)]


# The patterns of the study's runs C and D, and T13 alone, on the made-up
# core, whose groups come from the switching order. T13's drive 10 mV larger
# on both sides widens its step by 2 x 16 x 10 / 600 LSB.
PATTERNS = {"middle": {"middle": 1, "drive_shift": 0.01},
            "linearity": {"early": 1, "middle": 1, "late": -1, "binary": -1, "offset_shift": 0.009,
                          "drive_shift": -0.009},
            "offset": {"early": 1, "middle": 1, "late": 1, "binary": 1, "sides": -1, "drive_shift": 0.004}}


@pytest.mark.parametrize("pattern", PATTERNS)
def test_sweep_patterns_match_the_made_up_core(tmp_path, pattern):
    values = bench("levels_sweep", tmp_path, made_up_core(), edits=sweep_settings(PATTERNS[pattern]))
    hand = linearity(transfer(shifted_levels(PATTERNS[pattern])))
    assert values["midscale_dnl_lsb"] == [pytest.approx(hand["dnl"][127], rel=1e-5, abs=1e-7)]
    assert values["midscale_inl_lsb"] == [pytest.approx(hand["inl"][128], rel=1e-5, abs=1e-7)]
    assert values["offset_pct"] == [pytest.approx(hand["offset_pct"], rel=1e-5, abs=1e-7)]
    assert values["lsb_mv"] == [pytest.approx(1e3 * hand["lsb"], rel=1e-5)]
    if pattern == "middle":
        swing = 2 * 16 * 0.01 / 0.6
        assert values["midscale_dnl_lsb"] == [pytest.approx(254 * swing / (255 + swing), rel=1e-5)]


# sweep: extremes in either place

# T02 switches first and T05 last. The larger error sets the extreme on its
# side wherever it lies.
PLACES = [(0.03, 0.01), (0.01, 0.03), (-0.03, -0.01), (-0.01, -0.03)]


@pytest.mark.parametrize("first, last", PLACES)
def test_sweep_extremes_in_either_place(tmp_path, first, last):
    errors = {"t02": first, "t05": last}
    values = bench("levels_sweep", tmp_path, made_up_core(errors))
    hand = linearity(transfer(errors=errors))
    larger = first if abs(first) > abs(last) else last
    extreme = values["dnl_high_lsb"][0] if larger > 0 else values["dnl_low_lsb"][0]
    assert extreme == pytest.approx(larger, rel=0.02)
    for name, series in (("dnl", hand["dnl"]), ("inl", hand["inl"])):
        assert values[f"{name}_low_lsb"] == [pytest.approx(min(series), rel=1e-5, abs=1e-7)]
        assert values[f"{name}_high_lsb"] == [pytest.approx(max(series), rel=1e-5, abs=1e-7)]


# levels_static: second simulation

# The bench's pass draws the same sample as the static bench. The drivers'
# pass changes the steps by some 1e-4 LSB, where a new draw would move them
# by some 0.05 LSB.
def test_bench_pass_matches_the_static_bench(runs):
    static = runs["static"].result()
    values = runs["levels_static"].result()
    assert values["bench_midscale_dnl_lsb"] == [pytest.approx(static["midscale_dnl_lsb"][0], abs=2e-7)]
    assert values["bench_offset_pct"] == [pytest.approx(static["offset_pct"][0], abs=2e-7)]
    assert 1e-6 < values["dnl_change_lsb"][0] < 0.002
    assert 1e-6 < values["inl_change_lsb"][0] < 0.002
    largest_dnl = max(abs(value) for value in values["dnl_lsb"]) - max(abs(value) for value in static["dnl_lsb"])
    largest_inl = max(abs(value) for value in values["inl_lsb"]) - max(abs(value) for value in static["inl_lsb"])
    assert values["largest_dnl_change_lsb"] == [pytest.approx(largest_dnl, abs=2e-7)]
    assert values["largest_inl_change_lsb"] == [pytest.approx(largest_inl, abs=2e-7)]
    # The two offsets are printed to six figures, so their difference is known
    # to two units of the sixth, which is a share of a small change.
    resolution = 2 * 10 ** (math.floor(math.log10(abs(values["offset_pct"][0]))) - 5)
    assert values["offset_change_pct"] == [pytest.approx(values["offset_pct"][0] - values["bench_offset_pct"][0],
                                                         rel=1e-4, abs=resolution)]


# levels_static: hand calculation

# Every drive of the P side 0.6 mV larger or smaller moves code 255 by a
# thousandth of the full scale, and the offset's change takes its sign.
@pytest.mark.parametrize("sign", [1, -1])
def test_static_offset_change_follows_the_drives(tmp_path, sign):
    levels = {segment: (0.3, 0.3, round(0.3 + sign * 0.0006, 6), 0.3) for segment in SEGMENTS}
    values = bench("levels_static", tmp_path, made_up_dac(levels) + made_up_core())
    moved = sign * 0.255
    assert values["offset_change_pct"] == [pytest.approx(100 * moved / (255 + moved), rel=1e-5)]
    assert values["bench_offset_pct"] == [pytest.approx(0, abs=1e-9)]


# levels_static: extremes in either place

# The drivers' levels widen the steps of T02, which switches first, and of
# T05, which switches last, by the case's errors in LSB through their P
# drives. An error of T09's units in the core stands in both passes, so that
# the largest DNL and INL move by less than the largest change.
@pytest.mark.parametrize("first, last", PLACES)
def test_static_changes_take_the_worst_in_either_place(tmp_path, first, last):
    levels = {segment: (0.3, 0.3, round(0.3 + 0.6 * error / 16, 6), 0.3)
              for segment, error in (("t02", first), ("t05", last))}
    errors = {"t09": 0.02}
    values = bench("levels_static", tmp_path, made_up_dac(levels) + made_up_core(errors))
    bench_pass = linearity(transfer(errors=errors))
    drivers = linearity(transfer(levels, errors))
    larger = max(abs(first), abs(last))
    dnl_change = max(abs(new - old) for new, old in zip(drivers["dnl"], bench_pass["dnl"]))
    inl_change = max(abs(new - old) for new, old in zip(drivers["inl"], bench_pass["inl"]))
    assert values["dnl_change_lsb"] == [pytest.approx(larger, rel=0.02)]
    assert values["dnl_change_lsb"] == [pytest.approx(dnl_change, rel=1e-5)]
    assert values["inl_change_lsb"] == [pytest.approx(inl_change, rel=1e-5)]
    for name in ("dnl", "inl"):
        largest = max(map(abs, drivers[name])) - max(map(abs, bench_pass[name]))
        assert values[f"largest_{name}_change_lsb"] == [pytest.approx(largest, rel=1e-4, abs=1e-7)]
        assert values[f"{name}_lsb"] == [pytest.approx(min(drivers[name]), rel=1e-5, abs=1e-7),
                                         pytest.approx(max(drivers[name]), rel=1e-5, abs=1e-7)]


# supply spread guard

# The supply steps up or down by 1 uA where T13 turns on.
@pytest.mark.parametrize("name", ["levels_sweep", "levels_static"])
@pytest.mark.parametrize("step", [1e-6, -1e-6])
@pytest.mark.parametrize("margin, fails", [(0.98, True), (1.02, False)])
def test_supply_spread_just_past_the_limit_fails(tmp_path, name, step, margin, fails):
    cells = made_up_dac() + made_up_core(supply_step=step)
    edits = [(".param unit=3.92u", f".param unit={margin * abs(step) / 0.05:.6e}")]
    if fails:
        with pytest.raises(RuntimeError, match="spread_failed"):
            bench(name, tmp_path, cells, edits=edits)
    else:
        values = bench(name, tmp_path, cells, edits=edits)
        if name == "levels_sweep":
            assert values["idd_spread_ua"] == [pytest.approx(1e6 * abs(step), rel=1e-5)]


# broken inputs

@pytest.mark.parametrize("name", ["levels_sweep", "levels_static"])
def test_short_sweep_fails(tmp_path, name):
    with pytest.raises(RuntimeError, match="sweep_failed"):
        bench(name, tmp_path, made_up_dac() + made_up_core(), edits=[(SWEEP, "dc vcode 0 254 0.125")])


@pytest.mark.parametrize("name", ["levels", "levels_static"])
def test_missing_level_fails(tmp_path, name):
    with pytest.raises(RuntimeError, match="bn_b0"):
        bench(name, tmp_path, made_up_dac(leave_out=("bn_b0",)) + made_up_core())


def test_level_missing_from_the_parameter_list_fails(tmp_path):
    edits = [("offset_n_b0=0.3 drive_p_b0=0.3 drive_n_b0=0.3", "offset_n_b0=0.3 drive_p_b0=0.3")]
    with pytest.raises(RuntimeError, match="fatal error"):
        bench("levels_static", tmp_path, made_up_dac() + made_up_core(), edits=edits)


@pytest.mark.xfail(strict=True, reason="neither deck counts the segments it reads, so one left out of the list "
                                       "gives wrong figures without an error, the levels deck's from the entries "
                                       "0 to n-1 that vector(n) starts with and the levels_static deck's from the "
                                       "bench's levels")
@pytest.mark.parametrize("name", ["levels", "levels_static"])
def test_segment_left_out_of_the_deck_list_fails(tmp_path, name):
    edits = [(SEGMENT_LIST, SEGMENT_LIST.removesuffix(" b0"))]
    with pytest.raises(RuntimeError):
        bench(name, tmp_path, made_up_dac() + made_up_core(), edits=edits)


@pytest.mark.parametrize("name, cell", [("levels", "rdp_dac8_driver"), ("levels_sweep", "rdp_dac_bias"),
                                        ("levels_static", "rdp_dac8_driver"), ("levels_static", "rdp_dac_bias")])
def test_missing_cell_fails(tmp_path, name, cell):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        bench(name, tmp_path, netlist(leave_out=(cell,)))


@pytest.mark.parametrize("name", ["levels", "levels_sweep", "levels_static"])
def test_garbled_netlist_fails(tmp_path, name):
    cells = netlist()
    garbled = cells.replace("Xload VDD OUTP VDD OUTN VSS rdp_dac_load", "Xload VDD OUTP VDD rdp_dac_load")
    assert garbled != cells
    with pytest.raises(RuntimeError, match="too few nodes"):
        bench(name, tmp_path, garbled)
