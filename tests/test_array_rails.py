import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import PDK_ROOT, ROOT, built, spiceinit

CELL = "rdp_unit_array_15x17"
KIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
GROUPS = [f"T{k:02d}" for k in range(1, 16)] + ["B3", "B2", "B1", "B0"]
VIA3 = (49, 0)
METAL4 = (50, 0)

# metal4 sheet resistance of the kit's typical extraction style, in ohm
METAL4_OHM = 0.088

BENCH = """unit array source nodes at 3.92 uA a unit with every drain at 0.6 V
.lib {kit}/models/cornerMOSlv.lib mos_tt
.temp 27
.include netlist.spice
Vdd vdd 0 2.5
Vdrain drain 0 0.6
Iref vdd vb 62.72u
XMref vb vb 0 0 sg13_lv_nmos w=1.5u l=5u ng=1 m=16
XA {pins} vb 0 {cell}
{meters}
.control
op
{prints}
.endc
.end
"""


def sources(netlist):
    body = re.search(rf"^\.subckt {CELL} .*?^\.ends", netlist, re.S | re.M)
    if body is None:
        raise ValueError(f"the netlist holds no {CELL}")
    found = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "sg13_lv_nmos" not in words:
            continue
        first, gate, second = words[1:4]
        if not gate.upper().startswith("VB"):
            continue
        drain, source = (second, first) if first.upper().startswith("VSS") else (first, second)
        found[words[0]] = (drain.split("__")[0], source)
    if len(found) != 255:
        raise ValueError(f"the netlist holds {len(found)} active units, not 255")
    return found


def simulate(netlist, folder):
    units = sources(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(netlist)
    spiceinit(folder)
    nodes = sorted({source for _, source in units.values()})
    pins = " ".join(group.lower() for group in GROUPS)
    meters = "\n".join(f"V{group} drain {group.lower()} 0" for group in GROUPS)
    prints = "\n".join(f"print v(xa.{node})" for node in nodes) + "\n" + \
        "\n".join(f"print i(v{group})" for group in GROUPS)
    (folder / "bench.sp").write_text(BENCH.format(kit=KIT, pins=pins, cell=CELL, meters=meters, prints=prints))
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    values = {name.lower(): float(value)
              for name, value in re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M)}
    missing = [node for node in nodes if f"v(xa.{node.lower()})" not in values]
    if run.returncode or missing:
        raise RuntimeError(f"ngspice gave no voltage for {len(missing)} source nodes, see {folder}")
    current = sum(values[f"i(v{group.lower()})"] for group in GROUPS) / 255
    return {unit: (group, values[f"v(xa.{source.lower()})"]) for unit, (group, source) in units.items()}, current


def sources_apart(volts, least=1e-6):
    levels = [value for _, value in volts.values()]
    return max(levels) - min(levels) > least


@pytest.fixture(scope="module")
def extracted():
    built(CELL)
    run = subprocess.run(["signoff", "extract", "signoff/prims.toml", CELL], cwd=ROOT,
                         capture_output=True, text=True, timeout=1200)
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if run.returncode or not path.is_file():
        pytest.fail(f"signoff extract gave no netlist: {run.stdout[-400:]}{run.stderr[-400:]}")
    return path.read_text()


@pytest.fixture(scope="module")
def operating(extracted, tmp_path_factory):
    return simulate(extracted, tmp_path_factory.mktemp("rails"))


def test_extraction_sees_the_source_straps(operating):
    volts, _ = operating
    assert sources_apart(volts)


# Every VSS resistor shorted, as when the rails sat on the substrate ties.
def test_collapsed_rails_are_caught(extracted, tmp_path):
    collapsed = re.sub(r"^(R\S*\s+VSS\S*\s+VSS\S*\s+)\S+", r"\g<1>1e-9", extracted, flags=re.M)
    volts, _ = simulate(collapsed, tmp_path)
    assert not sources_apart(volts)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        sources(f".subckt {CELL} A VSS\nX1 A VB VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        sources("* no subcircuit\n")


def strap_geometry():
    layout = db.Layout()
    layout.read(str(built(CELL)))
    top = layout.top_cells()[0]
    dbu = layout.dbu
    vias = db.Region(top.begin_shapes_rec(layout.layer(*VIA3))).merged()
    straps = db.Region(top.begin_shapes_rec(layout.layer(*METAL4))).merged()
    rows = sorted({via.bbox().center().y for via in vias.each()})
    y = rows[len(rows) // 2]
    sources_x = sorted(via.bbox().center().x * dbu for via in vias.each() if via.bbox().center().y == y)
    frame, = list(straps.each())
    holes = [db.Polygon(list(frame.each_point_hole(n))).bbox() for n in range(frame.holes())]
    below = max((hole for hole in holes if hole.top < y), key=lambda hole: hole.top)
    above = min((hole for hole in holes if hole.bottom > y), key=lambda hole: hole.bottom)
    return sources_x, below.left * dbu, below.right * dbu, (above.bottom - below.top) * dbu


def strap_drop(x, sources_x, left, right, width, current):
    length = right - left
    per_um = METAL4_OHM / width
    total = 0.0
    for place in sources_x:
        near, far = sorted((x, place))
        total += current * per_um * (near - left) * (right - far) / length
    return total


# A test current into one source, on the VSS resistors alone, raises the
# strap of that unit's row above all others and falls along it away from
# the unit, which finds the row and the order of its units in x.
def inject(netlist, node, folder):
    body = re.search(rf"^\.subckt {CELL} .*?^\.ends", netlist, re.S | re.M).group(0)
    wires = [line for line in body.splitlines() if line[:1].upper() == "R"
             and all(word.upper().startswith("VSS") for word in line.split()[1:3])]
    units = sources(netlist)
    nodes = sorted({source for _, source in units.values()})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inject.sp").write_text(
        "VSS resistors with a test current\n" + "\n".join(wires) + f"\nItest 0 {node} 1m\nVport VSS 0 0\n"
        ".control\nop\n" + "".join(f"print v({name})\n" for name in nodes) + ".endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "inject.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {name.lower(): float(value) for name, value in re.findall(r"^v\((\S+)\) = (\S+)$", run.stdout, re.M)}
    if run.returncode or len(values) < len(nodes):
        raise RuntimeError(f"ngspice gave no voltage for the test current, see {folder}")
    return {unit: values[source.lower()] for unit, (_, source) in units.items()}


# By hand, the middle row's strap is a resistor between the two frame bars
# into which every unit sinks its current at its via. The bow at the centre
# against the straight line through the two end units leaves out the bars'
# own potentials and the via stacks, which are alike for every unit.
def test_strap_drop_matches_hand_calculation(extracted, operating, tmp_path):
    volts, current = operating
    sources_x, left, right, width = strap_geometry()
    assert len(sources_x) == 17

    units = sources(extracted)
    centre, = [unit for unit, (group, _) in units.items() if group == "B0"]
    first = inject(extracted, units[centre][1], tmp_path / "centre")
    row = sorted(first, key=first.get)[-17:]
    netlist = built(CELL, ".spice").read_text()
    drawn = sorted(re.findall(r"^XM7_\d+ (\S+) ", netlist, re.M))
    assert sorted(units[unit][0] for unit in row) == drawn
    right_end = min(row, key=first.get)
    second = inject(extracted, units[right_end][1], tmp_path / "end")
    left_end = min(row, key=second.get)

    bow = [strap_drop(x, sources_x, left, right, width, current) for x in sources_x]
    share = (sources_x[8] - sources_x[0]) / (sources_x[-1] - sources_x[0])
    hand = bow[8] - (1 - share) * bow[0] - share * bow[-1]
    level = {unit: value for unit, (_, value) in volts.items()}
    extraction = level[centre] - (1 - share) * level[left_end] - share * level[right_end]
    assert extraction == pytest.approx(hand, rel=0.2)
