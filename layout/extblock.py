# Adds the EXTBlock (111/0) that Magic leaves out of every rppd it writes,
# in KLayout's batch mode:
#   klayout -zz -r layout/extblock.py -rd gds=GDS
# The block covers the resistor's poly with the 0.18 um of rule Rppd.d.
import pya

layout = pya.Layout()
layout.read(gds)
poly = [layout.layer(5, 0), layout.layer(128, 0)]
block = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    if not cell.shapes(block).is_empty():
        continue
    box = pya.Box()
    for layer in poly:
        box += cell.bbox_per_layer(layer)
    if box.empty():
        raise RuntimeError(f"{cell.name} has no poly")
    cell.shapes(block).insert(box.enlarged(grow, grow))
    count += 1

layout.write(gds)
print(f"extblock: {count} resistor cells in {gds}")
