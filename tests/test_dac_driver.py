from concurrent.futures import ThreadPoolExecutor
import re
from pathlib import Path

import pytest

from conftest import PDK_ROOT, ROOT, RUNS_AT_ONCE, run_deck
from test_rppd_hand import rppd_ends, segment_parts, sheet_resistance

MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
BENCH = ROOT / "benches" / "dac" / "driver.sp"
NETLIST = ROOT / "design" / "dac8" / "rdp_dac8_driver.spice"
BIAS = ROOT / "design" / "dac8" / "rdp_dac8_driver_bias.spice"
SEGMENTS = [f"t{index:02d}" for index in range(1, 16)] + ["b3", "b2", "b1", "b0"]
IDRV = 34.2e-6

# corner: model sections, decoder supply, temperatures
CORNERS = {"tt": (("mos_tt", "res_typ", "hbt_typ"), 1.2, (27, -40, 125)),
           "slow": (("mos_ss", "res_wcs", "hbt_wcs"), 1.08, (125, -40)),
           "fast": (("mos_ff", "res_bcs", "hbt_bcs"), 1.32, (-40, 125))}
SUPPLIES = (2.375, 2.5, 2.625)
CONDITIONS = [(corner, temperature, vdd) for corner, (_, _, temperatures) in CORNERS.items()
              for temperature in temperatures for vdd in SUPPLIES]
NOMINAL = ("tt", 27, 2.5)

# limits
OFFSET = (0.15, 0.45)
DRIVE = 0.25
COLD_VBE = 0.95
HEADROOM = 1.5
SUPPLY_MA = 0.4
THIN_OXIDE = 1.32
COMPLIANCE = 1.0
TRANSITION_NS = 1.0
TARGET = 0.3

TRANSITION = "* transition of the first segment"


# simulation

def header(condition):
    corner, temperature, vdd = condition
    mos, res, hbt = CORNERS[corner][0]
    return [f"* run at {corner}, {vdd} V, {temperature} C",
            f".lib {MODELS}/cornerMOSlv.lib {mos}",
            f".lib {MODELS}/cornerMOShv.lib {mos}",
            f".lib {MODELS}/cornerRES.lib {res}",
            f".lib {MODELS}/cornerHBT.lib {hbt}",
            f".temp {temperature}", f".param vdd={vdd}"]


# Every edit must find its text, so that a changed deck cannot pass untested.
# The transition runs only where it is asked for, as it takes three quarters
# of the run.
def bench(folder, cells, condition=NOMINAL, edits=(), transition=False):
    deck = BENCH.read_text().split("\n", 1)[1]
    edits = [(".param vddd=1.2", f".param vddd={CORNERS[condition[0]][1]}"), *edits]
    for old, new in edits:
        if old not in deck:
            raise ValueError(f"driver.sp has no '{old}'")
        deck = deck.replace(old, new)
    if not transition:
        deck = deck[:deck.index(TRANSITION)] + ".endc\n.end\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return run_deck(folder, header(condition), ".include cells.spice\n" + deck)


# limits over the conditions

def misses(runs):
    found = []
    for condition, values in runs.items():
        low, high = values["driver_offset_v"]
        if low < OFFSET[0] or high > OFFSET[1]:
            found.append(f"offset {low:.4f} to {high:.4f} V at {condition}")
        if values["driver_drive_v"][0] < DRIVE:
            found.append(f"drive {values['driver_drive_v'][0]:.4f} V at {condition}")
        if values["driver_supply_ma"][0] > SUPPLY_MA:
            found.append(f"supply {values['driver_supply_ma'][0]:.4f} mA at {condition}")
        if max(values["driver_lv_max_v"]) > THIN_OXIDE:
            found.append(f"thin-oxide {max(values['driver_lv_max_v']):.4f} V at {condition}")
        if not COMPLIANCE <= values["driver_idrv_v"][0] <= condition[2]:
            found.append(f"IDRV at {values['driver_idrv_v'][0]:.4f} V at {condition}")
        for name in ("driver_rise_ns", "driver_fall_ns"):
            if name in values and values[name][0] >= TRANSITION_NS:
                found.append(f"{name} {values[name][0]:.4f} at {condition}")
    offset, condition = largest_offset(runs)
    if offset + COLD_VBE >= HEADROOM:
        found.append(f"headroom, offset {offset:.4f} V at {condition} with the cold Vbe")
    return found


def largest_offset(runs):
    return max((values["driver_offset_v"][1], condition) for condition, values in runs.items())


# netlist

def subcircuit(netlist, name):
    body = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.S | re.M | re.I)
    if body is None:
        raise ValueError(f"the netlist holds no {name}")
    return body.group(0)


def instance(netlist, cell, name):
    line = re.search(rf"^{name} .*$", subcircuit(netlist, cell), re.M)
    if line is None:
        raise ValueError(f"{cell} has no {name}")
    found = dict(re.findall(r"\b(w|l|m)=([0-9.]+)u?\b", line.group(0)))
    if found.keys() != {"w", "l", "m"}:
        raise ValueError(f"no width, length and count in: {line.group(0)}")
    return line.group(0), float(found["w"]), float(found["l"]), float(found["m"])


def strength(netlist, cell, name):
    _, width, length, count = instance(netlist, cell, name)
    return count * width / length


def tail_current(netlist):
    bias = IDRV * strength(netlist, "rdp_dac8_driver_bias", "XPO") / strength(netlist, "rdp_dac8_driver_bias", "XPD")
    tail = bias * strength(netlist, "rdp_dac8_driver", "XT") / strength(netlist, "rdp_dac8_driver_bias", "XND")
    return bias, tail


def resistance(netlist, name, library="res_typ"):
    _, width, length, _ = instance(netlist, "rdp_dac8_driver", name)
    return sum(segment_parts(width, length, sheet_resistance(library), rppd_ends()))


# The length of an rppd that gives a resistance at the typical sheet
# resistance, for patched copies.
def length_for(netlist, name, ohm):
    _, width, length, _ = instance(netlist, "rdp_dac8_driver", name)
    body, end = segment_parts(width, length, sheet_resistance(), rppd_ends())
    return length * (ohm - end) / body


def with_length(netlist, name, ohm):
    line = instance(netlist, "rdp_dac8_driver", name)[0]
    return netlist.replace(line, re.sub(r"\bl=\S+", f"l={length_for(netlist, name, ohm):.4f}u", line))


# A copy of the driver under another name for one instance of the bench.
def planted_driver(netlist, name, change):
    driver = subcircuit(netlist, "rdp_dac8_driver")
    changed = change(driver)
    assert changed != driver
    return netlist + "\n" + changed.replace("rdp_dac8_driver", name) + "\n"


def planted_instance(segment, name):
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith(f"Xdriver_{segment} "))
    return line, line.replace("rdp_dac8_driver", name)


@pytest.fixture(scope="module")
def cells():
    return NETLIST.read_text() + BIAS.read_text()


@pytest.fixture(scope="module")
def conditions(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("conditions")
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        values = pool.map(lambda condition: bench(folder / "_".join(map(str, condition)), cells, condition),
                          CONDITIONS)
    return dict(zip(CONDITIONS, values))


@pytest.fixture(scope="module")
def nominal(cells, tmp_path_factory):
    return bench(tmp_path_factory.mktemp("nominal"), cells, transition=True)


# limits

# With -s the figures print as a table, one line a condition.
def test_every_condition_meets_the_limits(conditions, nominal):
    print("\ncorner temperature vdd offset_v offset_v drive_v drive_v supply_ma lv_running_v lv_zero_v idrv_v")
    for condition, values in conditions.items():
        figures = [*values["driver_offset_v"], *values["driver_drive_v"], values["driver_supply_ma"][0],
                   *values["driver_lv_max_v"], values["driver_idrv_v"][0]]
        print(*condition, *(f"{figure:.4f}" for figure in figures))
    print(f"rise {nominal['driver_rise_ns'][0]:.3f} ns, fall {nominal['driver_fall_ns'][0]:.3f} ns at {NOMINAL}")
    assert misses(conditions) == []
    assert misses({NOMINAL: nominal}) == []


def test_nominal_levels_meet_the_target(nominal):
    assert nominal["driver_offset_v"] == [pytest.approx(TARGET, abs=0.003)] * 2
    assert nominal["driver_drive_v"] == [pytest.approx(TARGET, abs=0.003)] * 2


# At slow the tail current falls from -40 to 125 C by more than the rppd
# rises, so the largest offset meets the switch's largest Vbe at the cold end.
def test_largest_offset_is_at_slow_cold_and_high_supply(conditions):
    assert largest_offset(conditions)[1] == ("slow", -40, 2.625)


# hand calculation

def test_offset_matches_tail_current_times_common_resistor(cells, nominal):
    hand = tail_current(cells)[1] * resistance(cells, "XRC")
    assert nominal["driver_offset_v"] == [pytest.approx(hand, rel=0.03)] * 2


def test_supply_current_matches_mirror_ratios(cells, nominal):
    bias, tail = tail_current(cells)
    assert nominal["driver_supply_ma"][0] / 1e3 == pytest.approx(bias + len(SEGMENTS) * tail, rel=0.03)
    assert nominal["driver_segment_ua"][0] / 1e6 == pytest.approx(tail, rel=0.03)


# just past each limit, on patched copies of the whole netlist

def scaled_common(factor):
    return lambda netlist: with_length(netlist, "XRC", factor * resistance(netlist, "XRC"))


def scaled_loads(factor):
    def change(netlist):
        for name in ("XRP", "XRN"):
            netlist = with_length(netlist, name, factor * resistance(netlist, name))
        return netlist
    return change


def scaled_bias(factor):
    def change(netlist):
        line, width, _, _ = instance(netlist, "rdp_dac8_driver_bias", "XPO")
        return netlist.replace(line, re.sub(r"\bw=\S+", f"w={factor * width:.4f}u", line))
    return change


# Both bias pmos move onto a node a resistor below VDD, so that the mirror
# still works and IDRV drops by the resistor's drop, which carries IDRV and
# the quarter of it that the bias mirrors.
def series_bias(ohm):
    def change(netlist):
        bias = subcircuit(netlist, "rdp_dac8_driver_bias")
        planted = bias.replace("VDD VDD sg13_hv_pmos", "PLANT PLANT sg13_hv_pmos").replace(
            ".ends", f"Rplant VDD PLANT {ohm:.1f}\n.ends")
        return netlist.replace(bias, planted)
    return change


def planted_source(cell, node, volts):
    def change(netlist):
        body = subcircuit(netlist, cell)
        return netlist.replace(body, body.replace(".ends", f"Vplant {node} VSS {volts}\n.ends"))
    return change


# Resistors and the bias are scaled by the ratio of the target to the
# unpatched figure and then once more by that of the target to the first
# result, since the ends of each rppd and the tail current do not scale.
# name: worst condition, patch for a factor, figure, target, range, miss
SCALED = {
    "offset_high": (("slow", -40, 2.625), scaled_common, lambda values: values["driver_offset_v"][1],
                    0.452, (0.45, 0.455), "offset"),
    "offset_low": (("fast", -40, 2.375), scaled_common, lambda values: values["driver_offset_v"][0],
                   0.148, (0.145, 0.15), "offset"),
    "headroom": (("slow", -40, 2.625), scaled_common, lambda values: values["driver_offset_v"][1],
                 0.552, (0.55, 0.555), "headroom"),
    "drive": (("fast", -40, 2.375), scaled_loads, lambda values: values["driver_drive_v"][0],
              0.248, (0.245, 0.25), "drive"),
    "supply": (("fast", -40, 2.625), scaled_bias, lambda values: values["driver_supply_ma"][0],
               0.402, (0.4, 0.405), "supply"),
}

# name: worst condition, patch from the unpatched figures, figure, range, miss
PLANTED = {
    "compliance": (("slow", -40, 2.375),
                   lambda base: series_bias((base["driver_idrv_v"][0] - 0.995) / (1.25 * IDRV)),
                   lambda values: values["driver_idrv_v"][0], (0.98, 1.0), "IDRV"),
    "idrv_above_vdd": (NOMINAL, lambda base: planted_source("rdp_dac8_driver_bias", "IDRV", 2.51),
                       lambda values: values["driver_idrv_v"][0], (2.5, 2.52), "IDRV"),
    "thin_oxide_bias": (NOMINAL, lambda base: planted_source("rdp_dac8_driver_bias", "VBD", THIN_OXIDE + 0.01),
                        lambda values: min(values["driver_lv_max_v"]), (1.32, 1.335), "thin-oxide"),
}


@pytest.mark.parametrize("name", SCALED)
def test_just_past_each_scaled_limit_is_a_miss(cells, conditions, tmp_path, name):
    condition, scale, figure, target, (low, high), miss = SCALED[name]
    factor = target / figure(conditions[condition])
    values = bench(tmp_path / "first", scale(factor)(cells), condition)
    factor *= target / figure(values)
    values = bench(tmp_path / "second", scale(factor)(cells), condition)
    assert low < figure(values) < high
    assert any(found.startswith(miss) for found in misses({condition: values}))


@pytest.mark.parametrize("name", PLANTED)
def test_just_past_each_planted_limit_is_a_miss(cells, conditions, tmp_path, name):
    condition, patch, figure, (low, high), miss = PLANTED[name]
    patched = patch(conditions[condition])(cells)
    assert patched != cells
    values = bench(tmp_path, patched, condition)
    assert low < figure(values) < high
    assert any(found.startswith(miss) for found in misses({condition: values}))


# One base of the first segment is loaded further, the base that the bench
# reads first and then the one it reads last, to put one transition just
# past the limit. The fall is the slower edge, so it needs the smaller load.
@pytest.mark.parametrize("side, figure, load", [("BN", "driver_rise_ns", "4.2f"), ("BN", "driver_fall_ns", "3.4f"),
                                                ("BP", "driver_rise_ns", "4.2f"), ("BP", "driver_fall_ns", "3.4f")])
def test_slow_transition_is_a_miss_on_either_side(cells, nominal, tmp_path, side, figure, load):
    name = "rdp_dac8_driver_loaded"
    loaded = f"Cplant {side} VSS {load}\n.ends"
    patched = planted_driver(cells, name, lambda driver: driver.replace(".ends", loaded))
    values = bench(tmp_path, patched, edits=[planted_instance("t01", name)], transition=True)
    assert 1.0 < values[figure][0] < 1.03
    assert figure in [found.split()[0] for found in misses({NOMINAL: values})]


# worst over the drivers

# One driver's common resistor and loads are scaled up and another's down,
# at the first driver the bench reads and at the last.
@pytest.mark.parametrize("high, low", [("t01", "b0"), ("b0", "t01")])
def test_levels_find_the_worst_driver_in_either_place(cells, nominal, tmp_path, high, low):
    patched = planted_driver(cells, "rdp_dac8_driver_high",
                             lambda driver: scaled_loads(0.8)(scaled_common(1.2)(driver)))
    patched = planted_driver(patched, "rdp_dac8_driver_low",
                             lambda driver: scaled_loads(1.2)(scaled_common(0.8)(driver)))
    edits = [planted_instance(high, "rdp_dac8_driver_high"), planted_instance(low, "rdp_dac8_driver_low")]
    values = bench(tmp_path, patched, edits=edits)
    offset, drive = nominal["driver_offset_v"][0], nominal["driver_drive_v"][0]
    assert values["driver_offset_v"] == [pytest.approx(0.8 * offset, rel=0.01), pytest.approx(1.2 * offset, rel=0.01)]
    assert values["driver_drive_v"] == [pytest.approx(0.8 * drive, rel=0.01), pytest.approx(1.2 * drive, rel=0.01)]


# A tail held just past the rating is found at the first driver and at the
# last, with IDRV running and at zero.
@pytest.mark.parametrize("segment", ["t01", "b0"])
def test_thin_oxide_finds_the_worst_tail_in_either_place(cells, tmp_path, segment):
    name = "rdp_dac8_driver_held"
    held = f"Vplant TAIL VSS {THIN_OXIDE + 0.01}\n.ends"
    patched = planted_driver(cells, name, lambda driver: driver.replace(".ends", held))
    values = bench(tmp_path, patched, edits=[planted_instance(segment, name)])
    assert values["driver_lv_max_v"] == [pytest.approx(THIN_OXIDE + 0.01, abs=1e-6)] * 2
    assert any(found.startswith("thin-oxide") for found in misses({NOMINAL: values}))


# worst over the conditions

def stand_in(offset=TARGET):
    return {"driver_offset_v": [offset, offset], "driver_drive_v": [TARGET, TARGET], "driver_supply_ma": [0.33],
            "driver_lv_max_v": [0.5, 0.7], "driver_idrv_v": [1.6]}


@pytest.mark.parametrize("place", [0, -1])
def test_worst_condition_is_found_in_either_place(place):
    runs = {condition: stand_in() for condition in CONDITIONS}
    worst = CONDITIONS[place]
    runs[worst] = stand_in(0.46)
    assert largest_offset(runs) == (0.46, worst)
    assert misses(runs) == [f"offset 0.4600 to 0.4600 V at {worst}"]


# broken inputs

def test_missing_bias_fails(cells, tmp_path):
    without_bias = cells.replace(subcircuit(cells, "rdp_dac8_driver_bias"), "")
    assert "rdp_dac8_driver_bias IDRV" not in without_bias
    with pytest.raises(RuntimeError):
        bench(tmp_path, without_bias)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench(tmp_path, "")


def test_garbled_netlist_fails(cells, tmp_path):
    garbled = cells.replace("XRC VDD COMMON VSS rppd", "XRC VDD COMMON rppd")
    assert garbled != cells
    with pytest.raises(RuntimeError):
        bench(tmp_path, garbled)
    with pytest.raises(ValueError):
        tail_current(cells.replace("XT TAIL VBD VSS VSS sg13_lv_nmos w=3u", "XT TAIL VBD VSS VSS sg13_lv_nmos w=wide"))
