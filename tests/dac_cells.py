from pathlib import Path

from conftest import PDK_ROOT, ROOT, built, run_deck

MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
DESIGN = ROOT / "design" / "dac8"
NETLISTS = ("rdp_dac8", "rdp_dac8_decoder", "rdp_dac8_driver", "rdp_dac8_driver_bias", "rdp_dac8_core")
PRIMITIVES = ("rdp_unit_array_15x17", "rdp_dac_bias", "rdp_dac_load")
THERMOMETER = [f"t{index:02d}" for index in range(1, 16)]
SEGMENTS = THERMOMETER + ["b3", "b2", "b1", "b0"]
VDD = 2.5
VDDD = 1.2

# process, resistor and transistor corners, temperature, VDD and VDDD
CORNERS = {"tt": ("tt", "typ", 27, VDD, VDDD),
           "slow": ("ss", "wcs", 125, 2.375, 1.08)}


def header(seed=None, corner="tt"):
    mos, passive, temperature, vdd, vddd = CORNERS[corner]
    mismatch = "" if seed is None else "_mismatch"
    lines = [f"* run at {corner}, {vdd} V, VDDD {vddd} V, {temperature} C",
             f".lib {MODELS}/cornerMOSlv.lib mos_{mos}{mismatch}",
             f".lib {MODELS}/cornerMOShv.lib mos_{mos}{mismatch}",
             f".lib {MODELS}/cornerRES.lib res_{passive}{mismatch}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passive}{mismatch}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f".temp {temperature}", f".param vdd={vdd}", f".param vddd={vddd}"]


def netlist(leave_out=()):
    return ("".join((DESIGN / f"{name}.spice").read_text() for name in NETLISTS if name not in leave_out)
            + "".join(built(cell, ".spice").read_text() for cell in PRIMITIVES if cell not in leave_out))


def echo(name, expression):
    return f'let value = {expression}\necho "{name} = $&value"'


def driver_line(segment):
    name = segment.upper()
    return f"Xdriver_{name} OFF_{name} BP_{name} BN_{name} VBD VDD VDDD VSS rdp_dac8_driver"


# A source in series with both bases of one segment lowers its emitter by the
# shift, which lifts that segment's collector-emitter voltage by as much.
def lowered(cells, segment, shift):
    name = segment.upper()
    line = driver_line(segment)
    planted = (line.replace(f"BP_{name} BN_{name}", "PLANT_P PLANT_N")
               + f"\nVplant_p PLANT_P BP_{name} {shift}\nVplant_n PLANT_N BN_{name} {shift}")
    assert line in cells
    return cells.replace(line, planted)


def base_offset(code_zero, segment):
    return VDD - max(code_zero[f"bp_{segment}_v"][0], code_zero[f"bn_{segment}_v"][0])


def on_vbe(code_zero, segment):
    return max(code_zero[f"bp_{segment}_v"][0], code_zero[f"bn_{segment}_v"][0]) - code_zero[f"e_{segment}_v"][0]


# A bench deck run on the given cells after text edits. Every edit must find
# its text, so that a changed deck cannot pass untested.
def edited_run(deck_path, folder, cells, edits=(), corner="tt"):
    deck = deck_path.read_text().split("\n", 1)[1]
    for old, new in edits:
        if old not in deck:
            raise ValueError(f"{deck_path.name} has no '{old}'")
        deck = deck.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return run_deck(folder, header(corner=corner), ".include cells.spice\n" + deck)
