# Add the EXTBlock layer that Magic leaves out around rppd bodies
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)

# grow each body as the kit's own PCell does: 0.2 um across, 0.61 um along its length
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if not bodies.is_empty():
        cell.shapes(extblock).insert(bodies.sized(200, 610, 2))
        count += bodies.count()
layout.write(path)
print(f"extblock: {count} rppd bodies marked in {path}")
