import pytest

from conftest import ROOT, built, run_magic

RINGS = [line.split()[1] for line in (ROOT / "lib" / "rdp" / "cells.tcl").read_text().splitlines()
         if line.startswith("cell rdp_guard_ring_")]


def extract(cell, folder):
    script = folder / "extract.tcl"
    script.write_text(
        f"gds read {built(cell)}\nload {cell}\nselect top cell\n"
        "extract all\next2spice lvs\next2spice\nquit -noprompt\n")
    result = run_magic(script, {}, cwd=folder)
    assert result.returncode == 0, result.stderr
    netlist = folder / f"{cell}.spice"
    assert netlist.exists(), "magic wrote no netlist"
    return netlist.read_text().splitlines()


# signoff's lvs refuses a cell with no device, so this extraction stands in
@pytest.mark.parametrize("cell", RINGS)
def test_ring_is_one_net_without_devices(tmp_path, cell):
    lines = [line for line in extract(cell, tmp_path) if line and not line.startswith("*")]
    header = [line for line in lines if line.lower().startswith(".subckt")]
    assert header == [f".subckt {cell} VSS"]
    body = [line for line in lines if not line.startswith(".")]
    assert body == []
