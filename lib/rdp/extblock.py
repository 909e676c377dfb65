import pya

# Magic writes rppd without EXTBlock, and reads a resistor back only where
# EXTBlock covers it. The block follows Magic's own output rule, the
# resistor poly grown by 0.18 um, with gaps under 0.31 um closed.
GROW = 0.18
CLOSE = 0.155

layout = pya.Layout()
layout.read(gds)
dbu = layout.dbu
grow = round(GROW / dbu)
close = round(CLOSE / dbu)

# Magic reads each cell on its own, so the block goes into the cell that
# holds the resistor.
found = 0
for cell in layout.each_cell():
    body = pya.Region(cell.shapes(layout.layer(128, 0))).merged()
    if body.is_empty():
        continue
    poly = pya.Region(cell.shapes(layout.layer(5, 0))).merged()
    block = (poly.interacting(body) + body).merged().sized(grow).sized(close).sized(-close)
    cell.shapes(layout.layer(111, 0)).insert(block)
    found += 1
if not found:
    raise RuntimeError("the cell holds no rppd body")

options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(gds, options)
