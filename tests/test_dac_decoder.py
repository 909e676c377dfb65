from concurrent.futures import ThreadPoolExecutor
import re
from pathlib import Path

import pytest

from conftest import PDK_ROOT, ROOT, RUNS_AT_ONCE, run_deck

MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
BENCH = ROOT / "benches" / "dac" / "decoder.sp"
DECODER = ROOT / "design" / "dac8" / "rdp_dac8_decoder.spice"
THERMOMETER = ["t02", "t01", "t07", "t09", "t08", "t04", "t06", "t13", "t03", "t11", "t10", "t14", "t15", "t12", "t05"]
BINARY = ["b3", "b2", "b1", "b0"]
SEGMENTS = THERMOMETER + BINARY
MIDSCALE = ["t13"] + BINARY
CONDITIONS = {"tt": ("tt", 27, 1.2), "slow": ("ss", 125, 1.08), "fast": ("ff", -40, 1.32),
              "slow_cold": ("ss", -40, 1.08)}
LEVEL_PCT = 10
SKEW_AIM_PS = 30
SKEW_PART = "* skew at the carries\n"

HAND = """Vddd vddd 0 {vddd}
Vedge n 0 dc 0 pulse(0 {vddd} 100p 10p 10p 1n 2n)
Xout n on off vddd 0 rdp_dec_out
Con on 0 5f
Coff off 0 5f

* on currents, the output held at the rail the inverter pulls away from
Vhigh high 0 {vddd}
Vheld_n held_n 0 {vddd}
Xpull_down high held_n spare_n vddd 0 rdp_dec_out
Vheld_p held_p 0 0
Xpull_up 0 held_p spare_p vddd 0 rdp_dec_out

.control
op
let nmos = -i(vheld_n)
let pmos = i(vheld_p)
echo "nmos_on_a = $&nmos"
echo "pmos_on_a = $&pmos"
tran 1p 2.2n
meas tran fall trig v(n) val={half} rise=1 targ v(on) val={half} fall=1
meas tran rise trig v(n) val={half} fall=1 targ v(on) val={half} rise=1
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
              f"held ON {figure['decoder_held_on_pct'][0]:.2f} %, held OFF {figure['decoder_held_off_pct'][0]:.1f} %")
    return values


def logic_failures(values):
    failures = []
    if values["decoder_wrong_outputs"] != [0]:
        failures.append(f"{values['decoder_wrong_outputs'][0]:.0f} outputs off their rail")
    if values["decoder_level_pct"][0] >= LEVEL_PCT:
        failures.append(f"an output {values['decoder_level_pct'][0]:.1f} % of VDDD from its rail")
    return failures


def crossings(values, segments, direction):
    return [values[f"{output}_{segment}_{direction}_ps"][0] for segment in segments for output in ("on", "off")]


def spread(values, segments):
    return max(max(times) - min(times) for times in (crossings(values, segments, "up"),
                                                     crossings(values, segments, "down")))


# logic

@pytest.mark.parametrize("condition", CONDITIONS)
def test_every_output_sits_at_its_rail_at_every_code(figures, condition):
    assert logic_failures(figures[condition]) == []


# T02 and T01 take each other's line, and the B2 output stage takes the
# buffered bit without its inversion.
@pytest.mark.parametrize("edits, wrong", [
    ((("Xout_T02 N01 ", "Xout_T02 N02 "), ("Xout_T01 N02 ", "Xout_T01 N01 ")), 4),
    ((("Xout_B2 NB2 ", "Xout_B2 DB2 "),), 2)])
def test_wrong_order_or_missing_inversion_fails_the_logic_check(tmp_path, edits, wrong):
    values = bench(tmp_path, patched(*edits), part="logic")
    assert logic_failures(values)
    assert values["decoder_wrong_outputs"] == [wrong]


def test_garbled_netlist_fails(tmp_path):
    garbled = patched((" ON_B0 OFF_B0 VDDD VSS\n", " ON_B0 VDDD VSS\n"))
    with pytest.raises(RuntimeError):
        bench(tmp_path, garbled, part="logic")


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


# A 10 fF load on one ON output, at the first segment the loop compares and at
# the last, makes that output the latest by far in both directions.
@pytest.mark.parametrize("segment", [SEGMENTS[0], SEGMENTS[-1]])
def test_slow_line_raises_the_skew_in_either_place(figures, tmp_path, segment):
    slowed = patched((".ends rdp_dac8_decoder", f"Cslow ON_{segment.upper()} VSS 10f\n.ends rdp_dac8_decoder"))
    values = bench(tmp_path, slowed, part="skew")
    nominal = figures["tt"]
    for direction in ("up", "down"):
        name = f"on_{segment}_{direction}_ps"
        assert values[name][0] > nominal[name][0] + 20
        assert values[name][0] == max(crossings(values, SEGMENTS, direction))
    assert values["decoder_skew_ps"][0] == pytest.approx(spread(values, SEGMENTS), abs=0.01)
    assert values["decoder_skew_ps"][0] > nominal["decoder_skew_ps"][0] + 15


# hand calculation

# One output inverter, driven by a 10 ps edge into the bench's 5 fF. Its own
# drain adds about 1 fF per um of width, 0.8 and 1.6 um, so it switches
# 7.4 fF. The on currents at 1.2 V are 315 uA for the nmos and 336 uA for the
# pmos, which give 14.1 ps falling and 13.2 ps rising by C V / (2 I) against
# 22.8 and 21.1 ps simulated. The on current overstates the mean current over
# the swing, so the simulation is the slower, by about 1.6.
def test_inverter_delay_matches_hand_estimate(tmp_path):
    vddd = CONDITIONS["tt"][2]
    cells = DECODER.read_text()
    stage = re.search(r"^\.subckt rdp_dec_out .*?^\.ends", cells, re.M | re.S)[0]
    widths = [float(width) * 1e-6 for width in re.findall(r"^XM[NP] .* w=([0-9.]+)u", stage, re.M)]
    assert len(widths) == 2
    switched = 5e-15 + 1e-15 * sum(widths) / 1e-6
    (tmp_path / "cells.spice").write_text(cells)
    values = run_deck(tmp_path, header("tt"), ".include cells.spice\n" + HAND.format(vddd=vddd, half=vddd / 2))
    for delay, current in (("fall_ps", "nmos_on_a"), ("rise_ps", "pmos_on_a")):
        hand = 1e12 * switched * vddd / (2 * values[current][0])
        assert hand / 2 < values[delay][0] < 2 * hand
