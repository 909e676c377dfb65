from pathlib import Path

from conftest import PDK_ROOT, ROOT, built

MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
DESIGN = ROOT / "design" / "dac8"
NETLISTS = ("rdp_dac8", "rdp_dac8_decoder", "rdp_dac8_driver", "rdp_dac8_driver_bias", "rdp_dac8_core")
PRIMITIVES = ("rdp_unit_array_15x17", "rdp_dac_bias", "rdp_dac_load")
THERMOMETER = [f"t{index:02d}" for index in range(1, 16)]
SEGMENTS = THERMOMETER + ["b3", "b2", "b1", "b0"]
VDD = 2.5
VDDD = 1.2


def header(seed=None):
    mismatch = "" if seed is None else "_mismatch"
    lines = [f"* run at tt, {VDD} V, VDDD {VDDD} V, 27 C",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt{mismatch}",
             f".lib {MODELS}/cornerMOShv.lib mos_tt{mismatch}",
             f".lib {MODELS}/cornerRES.lib res_typ{mismatch}",
             f".lib {MODELS}/cornerHBT.lib hbt_typ{mismatch}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [".temp 27", f".param vdd={VDD}", f".param vddd={VDDD}"]


def netlist(leave_out=()):
    return ("".join((DESIGN / f"{name}.spice").read_text() for name in NETLISTS if name not in leave_out)
            + "".join(built(cell, ".spice").read_text() for cell in PRIMITIVES if cell not in leave_out))


def echo(name, expression):
    return f'let value = {expression}\necho "{name} = $&value"'


# A source in series with both bases of one segment lowers its emitter by the
# shift, which lifts that segment's collector-emitter voltage by as much.
def lowered(cells, segment, shift):
    name = segment.upper()
    line = f"Xdriver_{name} ON_{name} OFF_{name} BP_{name} BN_{name} VBD VDD VSS rdp_dac8_driver"
    planted = (f"Xdriver_{name} ON_{name} OFF_{name} PLANT_P PLANT_N VBD VDD VSS rdp_dac8_driver\n"
               f"Vplant_p PLANT_P BP_{name} {shift}\nVplant_n PLANT_N BN_{name} {shift}")
    assert line in cells
    return cells.replace(line, planted)


def base_offset(code_zero, segment):
    return VDD - max(code_zero[f"bp_{segment}_v"][0], code_zero[f"bn_{segment}_v"][0])


def on_vbe(code_zero, segment):
    return max(code_zero[f"bp_{segment}_v"][0], code_zero[f"bn_{segment}_v"][0]) - code_zero[f"e_{segment}_v"][0]
