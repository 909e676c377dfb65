import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import PDK_ROOT, ROOT, RUNS_AT_ONCE, built, run_deck

KIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
BENCHES = ROOT / "benches" / "prims"
CELLS = {"xbias": "rdp_dac_bias", "xsplit": "rdp_iref_split"}
SAMPLES = 40
IREF = 34.2e-6
VDD = 2.5

OPERATING = """.include cells.spice
Vdd vdd 0 {{vdd}}
Ibias vdd bias_in 34.2u
Xbias bias_in bias_vb bias_out 0 rdp_dac_bias
Vbias bias_out 0 1.2
Isplit split_in 0 34.2u
Xsplit split_in split_out1 split_out2 vdd 0 rdp_iref_split
Vsplit1 split_out1 0 1.325
Vsplit2 split_out2 0 1.325
.control
op
{prints}
.endc
.end
"""


# simulation

def simulate(folder, body, process=None, seed=None):
    header = [f"* run at 27 C and {VDD} V"]
    if process:
        header += [f".lib {MODELS}/cornerMOSlv.lib {process}", f".lib {MODELS}/cornerMOShv.lib {process}"]
    if seed is not None:
        header.append(f".option seed={seed}")
    header += [".temp 27", f".param vdd={VDD}"]
    return run_deck(folder, header, body)


def bench(name, cells, folder, process=None, seed=None):
    deck = (BENCHES / f"{name}.sp").read_text()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return simulate(folder, ".include cells.spice\n" + deck.split("\n", 1)[1], process, seed)


def sizes(line):
    found = dict(re.findall(r"\b(w|l)=(\S+)", line, re.I))
    return tuple(float(found[key].lower().removesuffix("u")) for key in ("w", "l"))


def groups(netlist, cell):
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist, re.S | re.M | re.I)
    if body is None:
        raise ValueError(f"the netlist holds no {cell}")
    found = {}
    for line in body.group(0).splitlines():
        match = re.match(r"X(R|RC|A|AC|B|BC)\d+\s", line, re.I)
        if match:
            words = line.split()
            found.setdefault(match.group(1).upper(), []).append((words[0].lower(), words[5], *sizes(line)))
    counts = {len(fingers) for fingers in found.values()}
    if not {"R", "RC", "A", "AC"} <= found.keys() or len(counts) != 1:
        raise ValueError(f"{cell} has no reference and output groups of equal size: "
                         f"{ {group: len(fingers) for group, fingers in found.items()} }")
    return found


@pytest.fixture(scope="module")
def netlists():
    return "".join(built(cell, ".spice").read_text() for cell in CELLS.values())


@pytest.fixture(scope="module")
def fingers(netlists):
    return {top: groups(netlists, cell) for top, cell in CELLS.items()}


# Each quantity is summed over the fingers of one group, so the group acts
# as one device.
@pytest.fixture(scope="module")
def operating(netlists, fingers, tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating")
    (folder / "cells.spice").write_text(netlists)
    names = [(top, group, f"@n.{top}.{finger}.n{model}")
             for top in CELLS for group in ("A", "AC") for finger, model, *_ in fingers[top][group]]
    prints = "\n".join(f"print {name}[{quantity}]" for _, _, name in names
                       for quantity in ("ids", "gm", "gmb", "gds"))
    values = simulate(folder, OPERATING.format(prints=prints), process="mos_tt")
    sums = {}
    for top, group, name in names:
        for quantity in ("ids", "gm", "gmb", "gds"):
            key = (top, group, quantity)
            sums[key] = sums.get(key, 0.0) + abs(values[f"{name}[{quantity}]"][0])
    return sums


@pytest.fixture(scope="module")
def samples(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("samples")
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        runs = list(pool.map(lambda seed: bench("mirror_mc", netlists, folder / f"seed{seed}", "mos_tt_mismatch", seed),
                             range(1, SAMPLES + 1)))
    return {name: [value for run in runs for value in run[name]] for name in runs[0]}


@pytest.fixture(scope="module")
def characteristic(netlists, tmp_path_factory):
    return bench("mirror_dc", netlists, tmp_path_factory.mktemp("characteristic"), "mos_tt")


# hand calculation

def kit_mismatch(folder=MODELS):
    texts = [path.read_text(encoding="latin-1") for path in sorted(folder.glob("*mismatch*.lib"))]
    values = {name: float(value) for text in texts
              for name, value in re.findall(r"^\.param\s+(sg13g2_\w+_mm)\s*=\s*(\S+)", text, re.M)}
    scaled = {device for text in texts
              for device in re.findall(r"(sg13g2_\w+)_delvto_mm/sqrt\(m\*l\*w\*1e12\)", text)}
    kit = {}
    for device in scaled:
        terms = [values.get(f"{device}_{term}_mm") for term in ("delvto", "factuo", "dw", "dl")]
        if None in terms:
            raise ValueError(f"the kit's mismatch files lack a coefficient of {device}")
        kit[device] = terms
    return kit


def coefficients_of(model, kit):
    device = model.replace("sg13_", "sg13g2_", 1)
    if device not in kit:
        raise ValueError(f"the kit's mismatch files scale no threshold of {model} by sqrt(m W L)")
    return kit[device]


# One finger's current error, in parts, from its own threshold, current factor,
# width and length, and from the gate-source error of its cascode, which moves
# the finger's drain.
def finger_sigma(kit, mirror, cascode, gm_per_id, gds_per_id, cascode_id_per_gm):
    threshold, factor, width, length = coefficients_of(mirror[1], kit)
    area = mirror[2] * mirror[3]
    own = [gm_per_id * threshold / math.sqrt(area), factor / math.sqrt(area),
           width / (mirror[2] * 1e-6), length / (mirror[3] * 1e-6)]
    threshold, factor, width, length = coefficients_of(cascode[1], kit)
    area = cascode[2] * cascode[3]
    shift = math.hypot(threshold / math.sqrt(area),
                       cascode_id_per_gm * math.hypot(factor / math.sqrt(area), width / (cascode[2] * 1e-6),
                                                     length / (cascode[3] * 1e-6)))
    return math.sqrt(sum(term * term for term in own) + (gds_per_id * shift) ** 2)


def ratio_sigma_pct(kit, groups_of_cell, sums, top):
    mirror, cascode = groups_of_cell["A"], groups_of_cell["AC"]
    current = sums[(top, "A", "ids")]
    sigma = finger_sigma(kit, mirror[0], cascode[0], sums[(top, "A", "gm")] / current,
                         sums[(top, "A", "gds")] / current, current / sums[(top, "AC", "gm")])
    return 100 * sigma * math.sqrt(2 / len(mirror))


def output_resistance_mohm(sums, top, cascode_gain=True):
    cascode = 1 / sums[(top, "AC", "gds")]
    mirror = 1 / sums[(top, "A", "gds")]
    gain = (sums[(top, "AC", "gm")] + sums[(top, "AC", "gmb")]) * cascode if cascode_gain else 0.0
    return 1e-6 * (cascode + mirror + gain * mirror)


# hand against simulation

def test_bias_ratio_sigma_matches_hand(fingers, operating, samples):
    hand = ratio_sigma_pct(kit_mismatch(), fingers["xbias"], operating, "xbias")
    assert len(samples["bias_ratio_dev_pct"]) == SAMPLES
    simulated = statistics.stdev(samples["bias_ratio_dev_pct"])
    assert simulated == pytest.approx(hand, rel=0.2)


@pytest.mark.parametrize("figure", ["split_out1_dev_pct", "split_out2_dev_pct", "split_xy_dev_pct"])
def test_split_sigma_matches_hand(fingers, operating, samples, figure):
    hand = ratio_sigma_pct(kit_mismatch(), fingers["xsplit"], operating, "xsplit")
    assert len(samples[figure]) == SAMPLES
    simulated = statistics.stdev(samples[figure])
    assert simulated == pytest.approx(hand, rel=0.2)


def test_bias_rout_matches_hand(operating, characteristic):
    simulated, = characteristic["bias_rout_mohm"]
    assert 0.5 < output_resistance_mohm(operating, "xbias") / simulated < 2


def test_split_rout_matches_hand(operating, characteristic):
    hand = output_resistance_mohm(operating, "xsplit")
    for simulated in characteristic["split_rout_mohm"]:
        assert 0.5 < hand / simulated < 2


@pytest.mark.parametrize("top, figure", [("xbias", "bias_rout_mohm"), ("xsplit", "split_rout_mohm")])
def test_rout_without_cascode_gain_is_caught(operating, characteristic, top, figure):
    simulated = characteristic[figure][0]
    assert output_resistance_mohm(operating, top, cascode_gain=False) / simulated < 0.5


# The wide splitter leaves its mirror devices at the edge of saturation, which
# is why the cascodes' mismatch reaches its outputs.
def test_split_mirror_at_saturation_edge(netlists, fingers, tmp_path):
    (tmp_path / "cells.spice").write_text(netlists)
    finger, model, *_ = fingers["xsplit"]["A"][0]
    name = f"@n.xsplit.{finger}.n{model}"
    values = simulate(tmp_path, OPERATING.format(prints=f"print {name}[vds]\nprint {name}[vdss]"), process="mos_tt")
    assert abs(values[f"{name}[vds]"][0]) == pytest.approx(0.37, abs=0.01)
    assert abs(values[f"{name}[vdss]"][0]) == pytest.approx(0.41, abs=0.01)


def test_kit_coefficients_are_read():
    kit = kit_mismatch()
    assert coefficients_of("sg13_lv_nmos", kit) == [0.0039, 0.005, 4e-9, 2e-9]
    assert coefficients_of("sg13_hv_pmos", kit) == [0.0045, 0.004, 3e-9, 3e-9]
    with pytest.raises(ValueError):
        coefficients_of("sg13_xv_nmos", kit)


def kit_copy(folder, old, new):
    folder.mkdir()
    for path in MODELS.glob("*mismatch*.lib"):
        text = path.read_text(encoding="latin-1")
        (folder / path.name).write_text(text.replace(old, new), encoding="latin-1")
    return folder


def test_kit_without_coefficient_fails(tmp_path):
    with pytest.raises(ValueError):
        kit_mismatch(kit_copy(tmp_path / "kit", ".param sg13g2_hv_pmos_dl_mm", "* dropped"))


def test_kit_without_area_scaling_fails(tmp_path):
    kit = kit_mismatch(kit_copy(tmp_path / "kit", "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
                                "sg13g2_hv_pmos_delvto_mm"))
    with pytest.raises(ValueError):
        coefficients_of("sg13_hv_pmos", kit)
    assert coefficients_of("sg13_lv_nmos", kit)


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        groups("* no subcircuit\n", "rdp_dac_bias")
    lopsided = (".subckt rdp_dac_bias IN VB OUT1 VSS\n"
                "XR1 VB VB VSS VSS sg13_lv_nmos w=1.5u l=10u\nXR2 VB VB VSS VSS sg13_lv_nmos w=1.5u l=10u\n"
                "XRC1 IN IN VB VSS sg13_hv_nmos w=2u l=1u\nXRC2 IN IN VB VSS sg13_hv_nmos w=2u l=1u\n"
                "XA1 N1 VB VSS VSS sg13_lv_nmos w=1.5u l=10u\nXAC1 OUT1 IN N1 VSS sg13_hv_nmos w=2u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        groups(lopsided, "rdp_dac_bias")
    balanced = lopsided.replace(".ends", "XA2 N1 VB VSS VSS sg13_lv_nmos w=1.5u l=10u\n"
                                "XAC2 OUT1 IN N1 VSS sg13_hv_nmos w=2u l=1u\n.ends")
    assert len(groups(balanced, "rdp_dac_bias")["A"]) == 2
    with pytest.raises(ValueError):
        groups(balanced.replace("w=1.5u", "w=wide"), "rdp_dac_bias")


# benches on stand-in cells

# The stand-ins copy the reference current with the given gains. Below (bias)
# or above (splitter) a knee voltage the copy falls by a tenth of the current
# for each volt, a dip of the given centre, half width and depth may take it
# out of the band elsewhere, and a resistor sets the output resistance.
def copy_factor(node, knee, slope, below, dip=None):
    fall = f"max(0, {knee} - v({node}))" if below else f"max(0, v({node}) - {knee})"
    factor = f"(1 - {slope} * {fall})"
    if dip:
        centre, half, depth = dip
        factor += f" * (1 - {depth} * max(0, 1 - abs(v({node}) - {centre}) / {half}))"
    return factor


def stand_ins(bias_gain=1.0, split_gains=(1.0, 1.0), knees=(0.8, 1.9, 1.9), flat=(), dips=(None, None, None),
              resistance="10Meg"):
    bias_slope = 0.0 if "bias" in flat else 0.1
    split_slope = 0.0 if "split" in flat else 0.1
    first = copy_factor("OUT1", knees[1], split_slope, False, dips[1])
    second = copy_factor("OUT2", knees[2], split_slope, False, dips[2])
    return f""".subckt rdp_dac_bias IN VB OUT1 VSS
Vsense IN VB 0
Rdiode VB VSS 40k
Bout OUT1 VSS I = {bias_gain} * i(Vsense) * {copy_factor("OUT1", knees[0], bias_slope, True, dips[0])}
Rout OUT1 VSS {resistance}
.ends
.subckt rdp_iref_split IN OUT1 OUT2 VDD VSS
Rdiode VDD top 40k
Vsense top IN 0
Bout1 VDD OUT1 I = {split_gains[0]} * i(Vsense) * {first}
Bout2 VDD OUT2 I = {split_gains[1]} * i(Vsense) * {second}
Rout1 VDD OUT1 {resistance}
Rout2 VDD OUT2 {resistance}
.ends
"""


@pytest.mark.parametrize("gains", [(1.01, 0.99), (0.99, 1.01)])
def test_mc_bench_reads_ratios(tmp_path, gains):
    values = bench("mirror_mc", stand_ins(bias_gain=gains[0], split_gains=gains, resistance="1e15"), tmp_path)
    assert values["bias_ratio_dev_pct"] == [pytest.approx(100 * (gains[0] - 1), abs=1e-4)]
    for output, gain in enumerate(gains, 1):
        assert values[f"split_out{output}_dev_pct"] == [pytest.approx(100 * (gain - 1), abs=1e-4)]
    assert values["split_xy_dev_pct"] == [pytest.approx(100 * (gains[0] / gains[1] - 1), abs=1e-4)]


def stand_in_current(gain, knee, volts, below, resistance=10e6):
    fall = max(0.0, knee - volts) if below else max(0.0, volts - knee)
    return gain * IREF * (1 - 0.1 * fall) + ((volts if below else VDD - volts) / resistance)


# The band edge is where the copy has fallen 0.5 % below its value at the
# operating point, and the copy is linear past the knee.
def band_edge(gain, knee, point, below, resistance=10e6):
    target = 0.995 * stand_in_current(gain, knee, point, below, resistance)
    sign = 1 if below else -1
    return (target - gain * IREF * (1 - 0.1 * sign * knee) - (0 if below else VDD / resistance)) / \
        (sign * (0.1 * gain * IREF + 1 / resistance))


@pytest.mark.parametrize("knees", [(0.8, 1.9, 2.1), (0.6, 2.1, 1.9)])
def test_dc_bench_reads_compliance(tmp_path, knees):
    gains = (1.01, 0.99)
    values = bench("mirror_dc", stand_ins(split_gains=gains, knees=knees), tmp_path)
    assert values["bias_compliance_v"] == [pytest.approx(band_edge(1.0, knees[0], 1.2, True), abs=1e-4)]
    assert values["split_compliance_v"] == [pytest.approx(band_edge(gain, knee, 1.325, False), abs=1e-4)
                                            for gain, knee in zip(gains, knees[1:])]


def test_band_edge_lies_between_in_and_out_of_band():
    edge = band_edge(1.0, 0.8, 1.2, True)
    reference = stand_in_current(1.0, 0.8, 1.2, True)
    assert stand_in_current(1.0, 0.8, edge + 0.001, True) > 0.995 * reference
    assert stand_in_current(1.0, 0.8, edge - 0.001, True) < 0.995 * reference
    edge = band_edge(1.0, 1.9, 1.325, False)
    reference = stand_in_current(1.0, 1.9, 1.325, False)
    assert stand_in_current(1.0, 1.9, edge - 0.001, False) > 0.995 * reference
    assert stand_in_current(1.0, 1.9, edge + 0.001, False) < 0.995 * reference


def test_dc_bench_reads_resistance_and_error(tmp_path):
    gains = (1.01, 0.99)
    values = bench("mirror_dc", stand_ins(split_gains=gains), tmp_path)
    assert values["bias_in_v"] == [pytest.approx(IREF * 40e3, rel=1e-5)]
    assert values["bias_rout_mohm"] == [pytest.approx(10, rel=1e-5)]
    assert values["split_rout_mohm"] == [pytest.approx(10, rel=1e-5)] * 2
    expected = [100 * (stand_in_current(gain, 1.9, volts, False) / IREF - 1)
                for volts in (1.15, 1.5) for gain in gains]
    assert values["split_error_pct"] == pytest.approx(expected, abs=1e-4)


# A dip out of the band between the operating point and the far end of the
# sweep leaves three band edges, and the compliance is the one next to the
# operating point.
def test_dc_bench_takes_band_edge_next_to_operating_point(tmp_path):
    dips = ((0.925, 0.05, 0.02), (2.2, 0.05, 0.02), (2.2, 0.05, 0.02))
    values = bench("mirror_dc", stand_ins(knees=(0.6, 3.0, 3.0), dips=dips, resistance="1e15"), tmp_path)
    inside = 0.05 * (1 - 0.005 / 0.02)
    assert values["bias_compliance_v"] == [pytest.approx(0.925 + inside, abs=1e-4)]
    assert values["split_compliance_v"] == [pytest.approx(2.2 - inside, abs=1e-4)] * 2


# A copy that stays in the band over the whole sweep leaves the measure with
# no crossing, and the run must fail rather than print a figure.
@pytest.mark.parametrize("flat", ["bias", "split"])
def test_dc_bench_fails_without_band_edge(tmp_path, flat):
    with pytest.raises(RuntimeError, match=f"{flat}_knee"):
        bench("mirror_dc", stand_ins(flat=(flat,)), tmp_path)


def test_bench_fails_without_cells(tmp_path):
    with pytest.raises(RuntimeError):
        bench("mirror_mc", "* no cells\n", tmp_path)
