import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": f"{le}u", "we": "0.07u"})
if device is None:
    raise RuntimeError("the SG13_dev library gave no npn13G2")
top = layout.create_cell(cell)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
