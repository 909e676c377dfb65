from concurrent.futures import ThreadPoolExecutor
import re
from pathlib import Path

import pytest

from conftest import PDK_ROOT, ROOT, RUNS_AT_ONCE, run_deck
from test_rppd_hand import number, rppd_ends, segment_parts, sheet_resistance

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

# neutralisation, the overlap match and the kick without it against the nominal
OVERLAP_TOLERANCE = 0.05
KICK_WITHOUT_NEUTRALISATION = 4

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
        if max(values["driver_lv_logic_v"]) > THIN_OXIDE:
            found.append(f"logic thin-oxide {max(values['driver_lv_logic_v']):.4f} V at {condition}")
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


def slowest(runs, figure):
    return max((values[figure][0], condition) for condition, values in runs.items())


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
        values = pool.map(lambda condition: bench(folder / "_".join(map(str, condition)), cells, condition,
                                                  transition=True), CONDITIONS)
    return dict(zip(CONDITIONS, values))


@pytest.fixture(scope="module")
def nominal(conditions):
    return conditions[NOMINAL]


# limits

# With -s the figures print as a table, one line a condition.
def test_every_condition_meets_the_limits(conditions):
    print("\ncorner temperature vdd offset_v offset_v drive_v drive_v supply_ma lv_running_v lv_zero_v"
          " lv_logic_v idrv_v rise_ns fall_ns kick_mv held_mv logic_fc")
    for condition, values in conditions.items():
        figures = [*values["driver_offset_v"], *values["driver_drive_v"], values["driver_supply_ma"][0],
                   *values["driver_lv_max_v"], max(values["driver_lv_logic_v"]), values["driver_idrv_v"][0],
                   values["driver_rise_ns"][0], values["driver_fall_ns"][0], values["driver_kick_mv"][0],
                   values["driver_held_mv"][0], values["driver_logic_fc"][0]]
        print(*condition, *(f"{figure:.4f}" for figure in figures))
    assert misses(conditions) == []


def test_nominal_levels_meet_the_target(nominal):
    assert nominal["driver_offset_v"] == [pytest.approx(TARGET, abs=0.003)] * 2
    assert nominal["driver_drive_v"] == [pytest.approx(TARGET, abs=0.003)] * 2


# At slow the tail current falls from -40 to 125 C by more than the rppd
# rises, so the largest offset meets the switch's largest Vbe at the cold end.
def test_largest_offset_is_at_slow_cold_and_high_supply(conditions):
    assert largest_offset(conditions)[1] == ("slow", -40, 2.625)


# The rise is slowest hot and the fall cold, both at slow and the lowest
# supply, where the trial runs found the planted loads below.
def test_slowest_transitions_are_at_slow_and_low_supply(conditions):
    assert slowest(conditions, "driver_rise_ns")[1] == ("slow", 125, 2.375)
    assert slowest(conditions, "driver_fall_ns")[1] == ("slow", -40, 2.375)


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
    "thin_oxide_logic": (("fast", -40, 2.625), lambda base: planted_source("rdp_dac8_driver", "GP", THIN_OXIDE + 0.01),
                         lambda values: min(values["driver_lv_logic_v"]), (1.32, 1.335), "logic thin-oxide"),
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
# past the limit at the condition where it is slowest. The loads were found
# in trial runs there.
TRANSITION_LOADS = {("BN", "driver_rise_ns"): "1.3f", ("BN", "driver_fall_ns"): "1.5f",
                    ("BP", "driver_rise_ns"): "1.6f", ("BP", "driver_fall_ns"): "1.3f"}


def loaded_base(cells, conditions, side, figure):
    name = "rdp_dac8_driver_loaded"
    loaded = f"Cplant {side} VSS {TRANSITION_LOADS[side, figure]}\n.ends"
    patched = planted_driver(cells, name, lambda driver: driver.replace(".ends", loaded))
    return slowest(conditions, figure)[1], patched, [planted_instance("t01", name)]


@pytest.mark.parametrize("side, figure", TRANSITION_LOADS)
def test_slow_transition_is_a_miss_on_either_side(transients, side, figure):
    condition, values = transients[f"loaded_{side}_{figure}"]
    assert 1.0 < values[figure][0] < 1.03
    assert figure in [found.split()[0] for found in misses({condition: values})]


# base kicks and logic charge

# Every movement that the bench's kick loops compare is printed as well.
SWITCHING_MOVE = ("    let move = 1e3 * max(highest - max(before, after), min(before, after) - lowest)\n"
                  "    if move > kick\n")
HELD_MOVE = "      let move = 1e3 * max(highest - before, before - lowest)\n      if move > held\n"
KICK_PRINTS = [(SWITCHING_MOVE, SWITCHING_MOVE.replace("    if", '    echo "kick_{$side}_mv = $&move"\n    if')),
               (HELD_MOVE, HELD_MOVE.replace("      if", '      echo "held_{$segment}_{$side}_mv = $&move"\n      if'))]

# A pulse couples into both bases of the switching segment and into two held
# ones, 2 ns after the segment's first edge, with the larger capacitance where
# each loop looks first or last. The pulse rises and falls 0.9 ns apart, so
# the base that is high after the edge leaves its span on the rise and the
# low base on the fall. Part of each kick reaches the driver's other base
# through the common node.
BIG_KICK = "2f"
SMALL_KICK = "0.5f"
# case: switching side with the larger and the smaller kick, held segment and side with each
KICKED = {"first": ("bp", "bn", ("t02", "bp"), ("b0", "bn")), "last": ("bn", "bp", ("b0", "bn"), ("t02", "bp"))}


def kicked(case):
    switching_big, switching_small, (big_segment, big_side), (small_segment, small_side) = KICKED[case]
    return [("* wiring to the bases\n", "Vkick kick 0 pwl(0 0 3n 0 3.1n 1 4n 1 4.1n 0)\n"
             f"Ckick_switching_big {switching_big}_t01 kick {BIG_KICK}\n"
             f"Ckick_switching_small {switching_small}_t01 kick {SMALL_KICK}\n"
             f"Ckick_held_big {big_side}_{big_segment} kick {BIG_KICK}\n"
             f"Ckick_held_small {small_side}_{small_segment} kick {SMALL_KICK}\n"
             "\n* wiring to the bases\n")] + KICK_PRINTS


def moves(values, prefix):
    return {name[len(prefix):-3]: max(figures) for name, figures in values.items()
            if name.startswith(prefix) and name.endswith("_mv")}


LOGIC_LOAD = 10e-15


def without_neutralisation(cells):
    lines = [line for line in cells.splitlines() if not line.startswith(("XNP ", "XNN "))]
    assert len(lines) == len(cells.splitlines()) - 2
    return "\n".join(lines) + "\n"


# The patched runs with a transient, all at once. Each gives its condition
# and figures under its name.
@pytest.fixture(scope="module")
def transients(cells, conditions, tmp_path_factory):
    folder = tmp_path_factory.mktemp("transients")
    name = "rdp_dac8_driver_loaded"
    loaded = planted_driver(cells, name, lambda driver: driver.replace(".ends", f"Cplant GP VSS {LOGIC_LOAD}\n.ends"))
    runs = {f"loaded_{side}_{figure}": loaded_base(cells, conditions, side, figure)
            for side, figure in TRANSITION_LOADS}
    runs.update({"without_neutralisation": (NOMINAL, without_neutralisation(cells), []),
                 "kicked_first": (NOMINAL, cells, kicked("first")),
                 "kicked_last": (NOMINAL, cells, kicked("last")),
                 "logic_loaded": (NOMINAL, loaded, [planted_instance("t01", name)])})
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        values = pool.map(lambda run: bench(folder / run, runs[run][1], runs[run][0], runs[run][2], transition=True),
                          runs)
    return {run: (runs[run][0], figures) for run, figures in zip(runs, values)}


# Without the two neutralising devices each gate edge of the pair reaches
# the bases in full.
def test_kick_rises_without_neutralisation(nominal, transients):
    kick = transients["without_neutralisation"][1]["driver_kick_mv"][0]
    print(f"\nkick {nominal['driver_kick_mv'][0]:.2f} mV, without neutralisation {kick:.2f} mV at {NOMINAL}")
    assert kick > KICK_WITHOUT_NEUTRALISATION * nominal["driver_kick_mv"][0]


@pytest.mark.parametrize("case", KICKED)
def test_kicks_are_found_in_either_place(nominal, transients, case):
    values = transients[f"kicked_{case}"][1]
    switching_big, switching_small, held_big, held_small = KICKED[case]
    for figure, prefix, big, small in (("driver_kick_mv", "kick_", switching_big, switching_small),
                                       ("driver_held_mv", "held_", "_".join(held_big), "_".join(held_small))):
        found = moves(values, prefix)
        assert len(found) == (2 if figure == "driver_kick_mv" else 2 * (len(SEGMENTS) - 1))
        assert values[figure][0] == max(found.values())
        assert max(found, key=found.get) == big
        assert found[big] > found[small]
        assert found[big] > 2 * nominal[figure][0]


# The inverter that drives GP charges the planted capacitance once a cycle
# from VDDD, and no other current changes by as much.
def test_logic_charge_follows_a_planted_load(nominal, transients):
    vddd = CORNERS[NOMINAL[0]][1]
    added = transients["logic_loaded"][1]["driver_logic_fc"][0] - nominal["driver_logic_fc"][0]
    print(f"\nlogic charge {nominal['driver_logic_fc'][0]:.2f} fC, {added:.2f} fC more with {1e15 * LOGIC_LOAD:.0f} fF"
          f" on GP at {NOMINAL}")
    assert added == pytest.approx(1e15 * LOGIC_LOAD * vddd, rel=0.1)


# neutralisation

EPSILON_0 = 8.8541878176e-12
WIDTH_UNIT = 1e-6
# pair device whose drain is the base, the other pair device, the neutralising device on that base
NEUTRALISED = (("XSP", "XSN", "XNN"), ("XSN", "XSP", "XNP"))


# The card writes some values as expressions of the kit subcircuit's
# parameters, which are given in names.
def card_value(card, name, names, path):
    match = re.search(rf"\b{name}\s*=\s*('[^']*'|[^\s']+)", card, re.I)
    if match is None:
        raise ValueError(f"{path.name} gives sg13g2_hv_nmos_psp no {name}")
    try:
        return float(eval(match.group(1).strip("'"), {"__builtins__": {}}, dict(names)))
    except (NameError, SyntaxError, TypeError, ValueError):
        raise ValueError(f"{path.name} gives {name} a garbled value {match.group(1)}") from None


# The overlap parameters of the hv nmos card at tt, pre-layout and one
# finger, as the kit's subcircuit sets them.
def hv_nmos_overlap(folder=MODELS):
    corners = folder / "cornerMOShv.lib"
    section = re.search(r"^\.lib\s+mos_tt\s*$(.*?)^\.endl", corners.read_text(encoding="latin-1"), re.S | re.M | re.I)
    if section is None:
        raise ValueError(f"{corners.name} has no section mos_tt")
    names = {"pre_layout": 1.0, "ng": 1.0,
             "sg13g2_hv_nmos_toxovo": number(section.group(1), r"^\s*\.param\s+sg13g2_hv_nmos_toxovo\s*=\s*(\S+)",
                                             "sg13g2_hv_nmos_toxovo", corners)}
    path = folder / "sg13g2_moshv_parm.lib"
    card = re.search(r"^\.model\s+sg13g2_hv_nmos_psp\s.*?(?=^\.model|\Z)", path.read_text(encoding="latin-1"),
                     re.S | re.M | re.I)
    if card is None:
        raise ValueError(f"{path.name} has no sg13g2_hv_nmos_psp")
    return {name: card_value(card.group(0), name, names, path)
            for name in ("epsroxo", "toxovo", "lov", "wot", "dwq", "cfrw")}


# One side's overlap and outer fringe in F, as PSP 103 forms them from the
# drawn width in m.
def overlap_capacitance(width, card):
    overlap = EPSILON_0 * card["epsroxo"] * (width - 2 * card["wot"] + card["dwq"]) * card["lov"] / card["toxovo"]
    return overlap + card["cfrw"] * (width + card["dwq"]) / WIDTH_UNIT


def neutralising_devices(netlist):
    found = []
    for own, other, neutraliser in NEUTRALISED:
        own_line, own_width, _, own_count = instance(netlist, "rdp_dac8_driver", own)
        other_line = instance(netlist, "rdp_dac8_driver", other)[0]
        line, width, _, count = instance(netlist, "rdp_dac8_driver", neutraliser)
        drain, gate, source = line.split()[1:4]
        if not drain == source == own_line.split()[1] or gate != other_line.split()[2]:
            raise ValueError(f"{neutraliser} is not on the drain of {own} with the gate of {other}")
        if any("ng=1" not in device.split() for device in (own_line, line)):
            raise ValueError(f"{own} or {neutraliser} has more than one finger")
        found.append((drain, own_line, own_width * 1e-6, own_count, line, width * 1e-6, count))
    return found


# base: pair device's gate-drain overlap and the neutralising device's two, F
def overlaps_by_hand(netlist, card):
    return {base: (own_count * overlap_capacitance(own_width, card), 2 * count * overlap_capacitance(width, card))
            for base, _, own_width, own_count, _, width, count in neutralising_devices(netlist)}


# The pair device is off, with its gate and the neutralising device's at 0 V
# and every base at its high level, where only the overlaps couple. Each
# device is taken from the netlist with its own size.
OVERLAP_DECK = """Vgate gate 0 dc 0 ac 1
Vtail tail 0 0.5
{devices}
.control
ac lin 1 100meg 100meg
{prints}
.endc
.end
"""


def overlaps_simulated(folder, netlist, base_level=NOMINAL[2] - TARGET):
    devices, prints = [], []
    for base, own_line, _, _, line, _, _ in neutralising_devices(netlist):
        own, neutraliser = own_line.split()[0], line.split()[0]
        devices += [f"V{own} own_{base} 0 {base_level}", f"V{neutraliser} neutral_{base} 0 {base_level}",
                    " ".join([own, f"own_{base}", "gate", "tail", "0", *own_line.split()[5:]]),
                    " ".join([neutraliser, f"neutral_{base}", "gate", f"neutral_{base}", "0", *line.split()[5:]])]
        for node, source in ((f"own_{base}", own), (f"neutral_{base}", neutraliser)):
            prints += [f"let {node}_ff = 1e15 * abs(imag(i(v{source}))) / (2 * pi * 1e8)",
                       f'echo "{node}_ff = $&{node}_ff"']
    deck = OVERLAP_DECK.format(devices="\n".join(devices), prints="\n".join(prints))
    values = run_deck(folder, [f".lib {MODELS}/cornerMOShv.lib mos_tt"], deck)
    return {base: (values[f"own_{base.lower()}_ff"][0] * 1e-15, values[f"neutral_{base.lower()}_ff"][0] * 1e-15)
            for base in ("BP", "BN")}


def within_tolerance(pair):
    own, neutral = pair
    return abs(neutral / own - 1) <= OVERLAP_TOLERANCE


def test_neutralisation_matches_pair_overlap_by_hand(cells):
    found = overlaps_by_hand(cells, hv_nmos_overlap())
    print("".join(f"\n{base}: pair gate-drain {1e15 * own:.3f} fF, neutralising {1e15 * neutral:.3f} fF"
                  for base, (own, neutral) in found.items()))
    assert sorted(found) == ["BN", "BP"]
    assert all(within_tolerance(pair) for pair in found.values())


def test_neutralisation_matches_pair_overlap_in_simulation(cells, tmp_path):
    found = overlaps_simulated(tmp_path, cells)
    print("".join(f"\n{base}: pair gate-drain {1e15 * own:.3f} fF, neutralising {1e15 * neutral:.3f} fF, simulated"
                  for base, (own, neutral) in found.items()))
    assert all(within_tolerance(pair) for pair in found.values())


WRONG_WIDTHS = {"BN": ("XNP BN GP BN VSS sg13_hv_nmos w=2u", "XNP BN GP BN VSS sg13_hv_nmos w=4u"),
                "BP": ("XNN BP GN BP VSS sg13_hv_nmos w=2u", "XNN BP GN BP VSS sg13_hv_nmos w=1u")}


@pytest.mark.parametrize("base", WRONG_WIDTHS)
def test_wrong_neutralising_width_is_a_miss(cells, tmp_path, base):
    old, new = WRONG_WIDTHS[base]
    assert old in cells
    patched = cells.replace(old, new)
    for found in (overlaps_by_hand(patched, hv_nmos_overlap()), overlaps_simulated(tmp_path, patched)):
        assert not within_tolerance(found[base])
        assert all(within_tolerance(pair) for name, pair in found.items() if name != base)


def test_neutralising_device_off_the_base_fails(cells):
    moved = cells.replace("XNP BN GP BN VSS", "XNP BN GP VSS VSS")
    assert moved != cells
    with pytest.raises(ValueError):
        neutralising_devices(moved)


def kit_copy(folder, name, old, new):
    folder.mkdir()
    for path in MODELS.glob("*.lib"):
        text = path.read_text(encoding="latin-1")
        if path.name == name:
            assert old in text
            text = text.replace(old, new)
        (folder / path.name).write_text(text, encoding="latin-1")
    return folder


@pytest.mark.parametrize("name, old, new", [
    ("sg13g2_moshv_parm.lib", "lov           =  '6.3866e-08", "lovx          =  '6.3866e-08"),
    ("sg13g2_moshv_parm.lib", "cfrw          =  'pre_layout * 1.2e-16/ng'", "cfrw          =  'pre_layout * wide'"),
    ("cornerMOShv.lib", ".LIB mos_tt\n", ".LIB mos_xx\n")])
def test_kit_without_overlap_parameter_fails(tmp_path, name, old, new):
    with pytest.raises(ValueError):
        hv_nmos_overlap(kit_copy(tmp_path / "kit", name, old, new))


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


# A tail, or GP of the logic on VDDD, held just past the rating is found at
# the first driver and at the last, with IDRV running and at zero.
@pytest.mark.parametrize("node, figure, label", [("TAIL", "driver_lv_max_v", "thin-oxide"),
                                                 ("GP", "driver_lv_logic_v", "logic thin-oxide")])
@pytest.mark.parametrize("segment", ["t01", "b0"])
def test_thin_oxide_finds_the_worst_driver_in_either_place(cells, tmp_path, segment, node, figure, label):
    name = "rdp_dac8_driver_held"
    held = f"Vplant {node} VSS {THIN_OXIDE + 0.01}\n.ends"
    patched = planted_driver(cells, name, lambda driver: driver.replace(".ends", held))
    values = bench(tmp_path, patched, edits=[planted_instance(segment, name)])
    assert values[figure] == [pytest.approx(THIN_OXIDE + 0.01, abs=1e-6)] * 2
    assert any(found.startswith(label) for found in misses({NOMINAL: values}))


# worst over the conditions

def stand_in(offset=TARGET):
    return {"driver_offset_v": [offset, offset], "driver_drive_v": [TARGET, TARGET], "driver_supply_ma": [0.33],
            "driver_lv_max_v": [0.5, 0.7], "driver_lv_logic_v": [1.2, 1.2], "driver_idrv_v": [1.6],
            "driver_rise_ns": [0.8], "driver_fall_ns": [0.8]}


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
