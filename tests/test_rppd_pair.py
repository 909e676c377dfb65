import os

import pytest

from conftest import built
from test_generators import assert_rejected, run_generator, tcl

PAIR = "-segments 4"

rejected = [
    ("-segments 3", "-segments"),
    ("-segments 0", "-segments"),
    ("-segments 18", "-segments"),
    ("-segments 04", "-segments"),
    ("-segments 4.0", "-segments"),
    ("", "-segments"),
    (f"{PAIR} -width 1.995", "-width"),
    (f"{PAIR} -width 20.005", "-width"),
    (f"{PAIR} -width 2.002", "-width"),
    (f"{PAIR} -width 11.175", "-width"),
    (f"{PAIR} -length 17.205", "-length"),
    (f"{PAIR} -width 0x10", "-width"),
    (f"{PAIR} -length 0.995", "-length"),
    (f"{PAIR} -length 50.005", "-length"),
    (f"{PAIR} -length NaN", "-length"),
    (f"{PAIR} -dummies 0", "-dummies"),
    (f"{PAIR} -dummies 5", "-dummies"),
    (f"{PAIR} -ring 0.295", "-ring"),
    (f"{PAIR} -ring 5.005", "-ring"),
    (f"{PAIR} -squares 2", "-squares"),
    (f"{PAIR} -width", "-width"),
]


@pytest.mark.parametrize("words,option", rejected)
def test_option_rejected(words, option):
    assert_rejected(tcl(f"rdp::rppd_pair rdp_rppd_pair_bad {words}"), "rppd_pair", option)


# A klayout that fails stands in for a kit that cannot add EXTBlock. The
# generator must stop with its reason and leave neither view behind.
def test_extblock_failure_writes_nothing(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    stub = tools / "klayout"
    stub.write_text("#!/bin/sh\necho 'ERROR: RuntimeError: the cell holds no rppd body'\nexit 1\n")
    stub.chmod(0o755)
    out = tmp_path / "out"
    out.mkdir()
    path = f"{tools}{os.pathsep}{os.environ['PATH']}"
    os.environ["PATH"], saved = path, os.environ["PATH"]
    try:
        result = run_generator("rdp::rppd_pair rdp_rppd_pair_probe -segments 2 -width 2.0 -length 1.0", out)
    finally:
        os.environ["PATH"] = saved
    assert result.returncode == 1
    last = result.stderr.strip().splitlines()[-1]
    assert last == "rdp::rppd_pair: klayout could not add EXTBlock: RuntimeError: the cell holds no rppd body"
    assert list(out.iterdir()) == []


def test_dac_load_netlist():
    lines = built("rdp_dac_load", ".spice").read_text().splitlines()
    assert lines[0] == ".subckt rdp_dac_load A1 A2 B1 B2 VSS"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [words[1] for words in devices] == ["VSS", "A1", "B1", "B1", "A1", "B1", "A1", "A1", "B1", "VSS"]
    assert all(words[4:] == ["rppd", "w=11.2u", "l=17.2u", "b=0", "m=1"] for words in devices)


def test_extblock_covers_every_segment():
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(built("rdp_dac_load")))
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    block = db.Region(top.begin_shapes_rec(layout.layer(111, 0)))
    assert body.count() == 10
    assert (body - block).is_empty()
