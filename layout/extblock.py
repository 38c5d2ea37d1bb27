"""Adds EXTBlock (111/0) over each rppd in a GDS that Magic wrote, since Magic leaves it out."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly, body, block = (layout.layer(*pair) for pair in ((5, 0), (128, 0), (111, 0)))

# The kit's own rule: the resistor's whole poly, bloated by 0.18 um. It goes
# into the resistor's own cell, where Magic looks for it on reading the GDS.
found = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    shapes = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
    cell.shapes(block).insert(shapes.sized(round(0.18 / layout.dbu)))
    found += 1
if not found:
    sys.exit(f"{path}: no rppd found to give EXTBlock")
layout.write(path)
