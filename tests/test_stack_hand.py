import pytest

from conftest import KIT, ROOT, built, run_deck

MODELS = KIT / "models"
DECK = ROOT / "benches" / "dac" / "stack.sp"
VDD = 2.375
TEMPERATURE = -40
LIBRARIES = [("cornerMOShv.lib", "mos_ss"), ("cornerHBT.lib", "hbt_wcs"), ("cornerRES.lib", "res_wcs")]

DIODE = """.option rshunt=1e12
Ibias 0 diode 100u
XQdiode diode diode 0 0 npn13G2 Nx=1
.control
op
let vbe = v(diode)
echo "vbe_v = $&vbe"
.endc
.end
"""


def header(libraries=LIBRARIES):
    lines = [f"* slow at {VDD} V and {TEMPERATURE} C"]
    lines += [f".lib {MODELS}/{name} {section}" for name, section in libraries]
    return lines + [f".temp {TEMPERATURE}", f".param vdd={VDD}"]


def deck(folder, cells, body=None, libraries=LIBRARIES):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    body = body if body is not None else DECK.read_text().split("\n", 1)[1]
    return run_deck(folder, header(libraries), ".include cells.spice\n" + body)


def parameter(text, name):
    for line in text.splitlines():
        if line.startswith(f".param {name}="):
            return float(line.split("=", 1)[1])
    raise ValueError(f"the deck has no parameter {name}")


@pytest.fixture(scope="module")
def load():
    return built("rdp_dac_load", ".spice").read_text()


@pytest.fixture(scope="module")
def figures(load, tmp_path_factory):
    return deck(tmp_path_factory.mktemp("stack"), load)


# The follower whose output sits at VDD has its collector and base at one
# potential, as a diode has.
@pytest.fixture(scope="module")
def vbe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("diode")
    return run_deck(folder, header(), DIODE)["vbe_v"][0]


def test_follower_vce_is_one_vbe(figures, vbe):
    assert 0.8 < vbe < 0.95
    assert figures["follower_vce_v"][0] == pytest.approx(vbe, abs=1e-3)


# The pair and the quad device above it carry one current, so their drops
# cancel and the pair keeps the follower's Vbe less the LO offset.
def test_pair_vce_is_follower_vbe_less_lo_offset(figures, vbe):
    offset = parameter(DECK.read_text(), "lo_offset")
    assert figures["pair_vce_v"][0] == pytest.approx(vbe - offset, abs=1e-3)
    assert figures["pair_vce_v"][0] != pytest.approx(vbe + offset, abs=0.1)


def test_tail_margin_is_the_least_headroom(figures):
    assert len(figures["tail_margin_v"]) == 2
    assert 0 < min(figures["tail_margin_v"]) < min(figures["pair_vce_v"])
    assert figures["vce_max_v"] == [max(figures["follower_vce_v"] + figures["pair_vce_v"]
                                        + figures["quad_vce_v"] + figures["vce_max_v"])]


def test_deck_fails_without_load_cell(tmp_path):
    with pytest.raises(RuntimeError):
        deck(tmp_path, "* no cells\n")


def test_deck_fails_without_hbt_models(tmp_path, load):
    with pytest.raises(RuntimeError):
        deck(tmp_path, load, libraries=LIBRARIES[:1] + LIBRARIES[2:])


@pytest.mark.parametrize("old, new", [(".param tail_current=300u", ".param tail_current=3OOu"),
                                      (".param lo_offset=0.2", ".param lo_offset=")])
def test_deck_fails_on_garbled_parameter(tmp_path, load, old, new):
    text = DECK.read_text()
    assert old in text
    with pytest.raises(RuntimeError):
        deck(tmp_path, load, text.replace(old, new).split("\n", 1)[1])
