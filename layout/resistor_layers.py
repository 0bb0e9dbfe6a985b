# Restores the layers that Magic leaves out of its rppd cells, in KLayout's
# batch mode:
#   klayout -zz -r layout/resistor_layers.py -rd gds=GDS
# Magic never writes EXTBlock (111/0), and it writes pSD (14/0) only the first
# time a session writes the cell, so the core, written after BIAS, has none.
# Both cover the resistor's poly with 0.18 um (rules Rppd.b and Rppd.d).
import pya

layout = pya.Layout()
layout.read(gds)
poly = [layout.layer(5, 0), layout.layer(128, 0)]
added = {(111, 0): 0, (14, 0): 0}
grow = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    box = pya.Box()
    for layer in poly:
        box += cell.bbox_per_layer(layer)
    if box.empty():
        raise RuntimeError(f"{cell.name} has no poly")
    for number, datatype in added:
        shapes = cell.shapes(layout.layer(number, datatype))
        if shapes.is_empty():
            shapes.insert(box.enlarged(grow, grow))
            added[(number, datatype)] += 1

layout.write(gds)
print(f"resistor_layers: EXTBlock added to {added[(111, 0)]} and pSD to {added[(14, 0)]} rppd cells in {gds}")
