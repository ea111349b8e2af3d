import sys

import klayout.db as db

# magic writes rppd without EXTBlock (111/0), which the kit's lvs deck needs to see a resistor
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    extent = cell.bbox_per_layer(poly) + cell.bbox_per_layer(body)
    if extent.empty():
        sys.exit(f"{cell.name}: no resistor poly found")
    grown = extent.enlarged(round(0.2 / layout.dbu), round(0.18 / layout.dbu))
    cell.shapes(block).insert(grown)
    count += 1

if count == 0:
    sys.exit(f"{path}: no rppd cell found")
layout.write(path)
print(f"{path}: EXTBlock over {count} rppd cells")
