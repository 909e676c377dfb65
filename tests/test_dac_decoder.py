from concurrent.futures import ThreadPoolExecutor
import re
from pathlib import Path

import pytest

from conftest import PDK_ROOT, ROOT, RUNS_AT_ONCE, run_deck
from test_switching_order import built_order

MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
BENCH = ROOT / "benches" / "dac" / "decoder.sp"
DECODER = ROOT / "design" / "dac8" / "rdp_dac8_decoder.spice"
THERMOMETER = [segment.lower() for segment in built_order()]
BINARY = ["b3", "b2", "b1", "b0"]
SEGMENTS = THERMOMETER + BINARY
MIDSCALE = [THERMOMETER[7]] + BINARY
CONDITIONS = {"tt": ("tt", 27, 1.2), "slow": ("ss", 125, 1.08), "fast": ("ff", -40, 1.32),
              "slow_cold": ("ss", -40, 1.08)}
LEVEL_PCT = 10
SKEW_AIM_PS = 30
TRIM_TOLERANCE_UM = 0.02
SKEW_PART = "* skew at the carries\n"
LINE_LOAD_F = {name: float(value) * 1e-15 for name, value in
               re.findall(r"^\.param (route|load)=([0-9.]+)f$", BENCH.read_text(), re.M)}

HAND = """.subckt rdp_dec_second X OFF VDDD VSS
{second}
.ends rdp_dec_second

Vddd vddd 0 {vddd}
Vedge x 0 dc 0 pulse(0 {vddd} 100p 10p 10p 1n 2n)
Xsecond x off vddd 0 rdp_dec_second
Croute off 0 {route}
Cload off 0 {load}

* on currents, the line held at the rail the inverter pulls away from
Vheld_n held_n 0 {vddd}
Xpull_down vddd held_n vddd 0 rdp_dec_second
Vheld_p held_p 0 0
Xpull_up 0 held_p vddd 0 rdp_dec_second

.control
op
let nmos = -i(vheld_n)
let pmos = i(vheld_p)
echo "nmos_on_a = $&nmos"
echo "pmos_on_a = $&pmos"
tran 1p 2.2n
meas tran fall trig v(x) val={half} rise=1 targ v(off) val={half} fall=1
meas tran rise trig v(x) val={half} fall=1 targ v(off) val={half} rise=1
let fall_ps = 1e12 * fall
let rise_ps = 1e12 * rise
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
.endc
.end
"""


# simulation

def header(condition):
    process, temperature, vddd = CONDITIONS[condition]
    return [f"* run at {process}, VDDD {vddd} V, {temperature} C",
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".temp {temperature}",
            f".param vddd={vddd}"]


# The logic part is the dc sweep alone and the skew part the transient alone,
# cut at the skew label, which must be there.
def bench(folder, cells, condition="tt", part=None):
    deck = BENCH.read_text().split("\n", 1)[1]
    control = deck.index(".control\n")
    skew = deck.index(SKEW_PART)
    if part == "logic":
        deck = deck[:skew] + ".endc\n.end\n"
    elif part == "skew":
        deck = deck[:control] + ".control\n" + deck[skew:]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return run_deck(folder, header(condition), ".include cells.spice\n" + deck)


# Every edit must find its text once, so that a changed netlist cannot pass
# untested.
def patched(*edits):
    text = DECODER.read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"rdp_dac8_decoder.spice holds '{old}' {text.count(old)} times")
        text = text.replace(old, new)
    return text


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decoder")
    cells = DECODER.read_text()
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        runs = pool.map(lambda condition: bench(folder / condition, cells, condition), CONDITIONS)
        values = dict(zip(CONDITIONS, runs))
    for condition, figure in values.items():
        print(f"{condition}: {figure['decoder_wrong_outputs'][0]:.0f} wrong outputs, "
              f"level {figure['decoder_level_pct'][0]:.2g} %, skew {figure['decoder_skew_ps'][0]:.1f} ps, "
              f"midscale skew {figure['midscale_skew_ps'][0]:.1f} ps, delay {figure['decoder_delay_ps'][0]:.1f} ps, "
              f"held {figure['decoder_held_pct'][0]:.2f} %")
    return values


def logic_failures(values):
    failures = []
    if values["decoder_wrong_outputs"] != [0]:
        failures.append(f"{values['decoder_wrong_outputs'][0]:.0f} outputs off their rail")
    if values["decoder_level_pct"][0] >= LEVEL_PCT:
        failures.append(f"an output {values['decoder_level_pct'][0]:.1f} % of VDDD from its rail")
    return failures


def crossings(values, segments, direction):
    return [values[f"off_{segment}_{direction}_ps"][0] for segment in segments]


def spread(values, segments):
    return max(max(times) - min(times) for times in (crossings(values, segments, "up"),
                                                     crossings(values, segments, "down")))


# logic

@pytest.mark.parametrize("condition", CONDITIONS)
def test_every_output_sits_at_its_rail_at_every_code(figures, condition):
    assert logic_failures(figures[condition]) == []


# T02 and T01 take each other's line, and the B2 line driver takes the
# buffered bit without its inversion.
@pytest.mark.parametrize("edits, wrong", [
    ((("Xout_T02 N01 ", "Xout_T02 N02 "), ("Xout_T01 N02 ", "Xout_T01 N01 ")), 2),
    ((("Xout_B2 NB2 ", "Xout_B2 DB2 "),), 1)])
def test_wrong_order_or_missing_inversion_fails_the_logic_check(tmp_path, edits, wrong):
    values = bench(tmp_path, patched(*edits), part="logic")
    assert logic_failures(values)
    assert values["decoder_wrong_outputs"] == [wrong]


def test_garbled_netlist_fails(tmp_path):
    garbled = patched((" OFF_B1 OFF_B0 VDDD VSS\n", " OFF_B1 VDDD VSS\n"))
    with pytest.raises(RuntimeError):
        bench(tmp_path, garbled, part="logic")


# load trim

# gate width on each buffered bit, nmos and pmos together
def bit_gate_widths(text):
    cells = {name: (pins.split(), body) for name, pins, body in
             re.findall(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends", text, re.M | re.S)}
    if "rdp_dac8_decoder" not in cells:
        raise ValueError("no rdp_dac8_decoder")
    widths = {}

    def visit(cell, nets):
        for line in cells[cell][1].splitlines():
            words = line.split()
            if not words or not words[0].startswith("X"):
                continue
            connected = [nets(word) for word in words[1:-1]]
            if words[-1] in cells:
                pins = dict(zip(cells[words[-1]][0], connected))
                visit(words[-1], lambda net: pins.get(net))
                continue
            width = re.search(r" w=([0-9.]+)u ", line)
            if len(words) < 6 or not words[5].startswith("sg13_") or width is None:
                raise ValueError(f"'{line}' is neither a decoder cell nor a kit device with a width")
            if connected[1] is not None:
                widths[connected[1]] = widths.get(connected[1], 0) + float(width[1])

    visit("rdp_dac8_decoder", lambda net: net)
    bits = {net: width for net, width in widths.items() if re.fullmatch(r"DB\d", net)}
    if sorted(bits) != [f"DB{bit}" for bit in range(8)]:
        raise ValueError(f"gates on {sorted(bits)}")
    return bits


def trim_failures(widths):
    return [f"{bit} drives {width:.2f} um against {widths['DB5']:.2f} um on DB5"
            for bit, width in sorted(widths.items()) if abs(width - widths["DB5"]) > TRIM_TOLERANCE_UM]


def widened(device, change):
    text = DECODER.read_text()
    found = re.findall(rf"^{device} .* w=([0-9.]+)u ", text, re.M)
    if len(found) != 1:
        raise ValueError(f"rdp_dac8_decoder.spice holds {device} {len(found)} times")
    return re.sub(rf"^({device} .* w=)[0-9.]+u ", lambda match: f"{match[1]}{float(found[0]) + change:.2f}u ",
                  text, flags=re.M)


def test_every_buffered_bit_drives_the_gate_width_of_d5():
    widths = bit_gate_widths(DECODER.read_text())
    print(" ".join(f"{bit} {width:.2f} um" for bit, width in sorted(widths.items())))
    assert trim_failures(widths) == []


# A trim device just inside and just past the tolerance, one narrowed, one
# left out, and a trim device added on D5 itself, which every other bit then
# misses.
@pytest.mark.parametrize("text, failing", [
    (lambda: widened("XMLN0", 0.01), []),
    (lambda: widened("XMLN0", 0.03), ["DB0"]),
    (lambda: widened("XMLP7", -0.03), ["DB7"]),
    (lambda: patched(("XMLN6 VSS DB6 ", "* XMLN6 VSS DB6 ")), ["DB6"]),
    (lambda: patched(("* load trim\n", "* load trim\nXMLN5 VSS DB5 VSS VSS sg13_lv_nmos w=0.03u l=0.13u ng=1 m=1\n")),
     ["DB0", "DB1", "DB2", "DB3", "DB4", "DB6", "DB7"])],
    ids=["inside", "past", "narrowed", "left_out", "on_d5"])
def test_trim_check_fails_past_the_tolerance_alone(text, failing):
    assert [failure.split()[0] for failure in trim_failures(bit_gate_widths(text()))] == failing


@pytest.mark.parametrize("text", ["", DECODER.read_text().replace(" DB3 ", " DX3 "),
                                  DECODER.read_text().replace(" sg13_lv_pmos w=", " sg13_lv_pmos width=")],
                         ids=["empty", "bit_renamed", "no_width"])
def test_garbled_netlist_fails_the_trim_check(text):
    with pytest.raises(ValueError):
        bit_gate_widths(text)


# skew

def test_skew_at_tt_meets_the_aim(figures):
    assert figures["tt"]["decoder_skew_ps"][0] < SKEW_AIM_PS


@pytest.mark.parametrize("condition", CONDITIONS)
def test_printed_figures_are_the_spread_and_the_latest_crossing(figures, condition):
    values = figures[condition]
    latest = max(crossings(values, SEGMENTS, "up") + crossings(values, SEGMENTS, "down"))
    assert values["decoder_skew_ps"][0] == pytest.approx(spread(values, SEGMENTS), abs=0.01)
    assert values["midscale_skew_ps"][0] == pytest.approx(spread(values, MIDSCALE), abs=0.01)
    assert values["decoder_delay_ps"][0] == pytest.approx(latest, abs=0.01)


# A 40 fF load on one line, at the first segment the loop compares and at the
# last, makes that line the latest by far in both directions. The line driver
# is strong enough that 10 fF adds only about 9 ps.
@pytest.mark.parametrize("segment", [SEGMENTS[0], SEGMENTS[-1]])
def test_slow_line_raises_the_skew_in_either_place(figures, tmp_path, segment):
    slowed = patched((".ends rdp_dac8_decoder", f"Cslow OFF_{segment.upper()} VSS 40f\n.ends rdp_dac8_decoder"))
    values = bench(tmp_path, slowed, part="skew")
    nominal = figures["tt"]
    for direction in ("up", "down"):
        name = f"off_{segment}_{direction}_ps"
        assert values[name][0] > nominal[name][0] + 20
        assert values[name][0] == max(crossings(values, SEGMENTS, direction))
    assert values["decoder_skew_ps"][0] == pytest.approx(spread(values, SEGMENTS), abs=0.01)
    assert values["decoder_skew_ps"][0] > nominal["decoder_skew_ps"][0] + 15


# hand calculation

# The second inverter of one line driver, on its own and driven by a 10 ps
# edge, into the bench's 13 fF of route and 5 fF of driver input. Its own
# drain adds about 1 fF per um of width, 2 and 4 um, so it switches 24 fF.
# The on currents at 1.2 V are 847 uA for the nmos and 835 uA for the pmos,
# which give 17.0 ps falling and 17.2 ps rising by C V / (2 I) against 24.6
# and 24.7 ps simulated. The on current overstates the mean current over the
# swing, so the simulation is the slower, by about 1.45.
def test_line_driver_delay_matches_hand_estimate(tmp_path):
    vddd = CONDITIONS["tt"][2]
    cells = DECODER.read_text()
    stage = re.search(r"^\.subckt rdp_dec_out .*?^\.ends", cells, re.M | re.S)[0]
    second = re.findall(r"^XM[NP]2 OFF X .*$", stage, re.M)
    widths = [float(re.search(r" w=([0-9.]+)u ", device)[1]) * 1e-6 for device in second]
    assert len(widths) == 2 and sorted(LINE_LOAD_F) == ["load", "route"]
    switched = LINE_LOAD_F["route"] + LINE_LOAD_F["load"] + 1e-15 * sum(widths) / 1e-6
    deck = HAND.format(second="\n".join(second), vddd=vddd, half=vddd / 2, route=LINE_LOAD_F["route"],
                       load=LINE_LOAD_F["load"])
    values = run_deck(tmp_path, header("tt"), deck)
    for delay, current in (("fall_ps", "nmos_on_a"), ("rise_ps", "pmos_on_a")):
        hand = 1e12 * switched * vddd / (2 * values[current][0])
        print(f"{delay}: {values[delay][0]:.1f} ps simulated, {hand:.1f} ps by hand, "
              f"{1e6 * values[current][0]:.0f} uA")
        assert hand / 2 < values[delay][0] < 2 * hand
