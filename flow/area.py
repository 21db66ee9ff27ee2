"""Area of the routed logic, read from the final layout."""
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
if len(top) != 1:
    sys.exit(f"area: expected one top cell in {sys.argv[1]}, found {len(top)}")
box = top[0].dbbox()
if box.empty():
    sys.exit(f"area: the top cell of {sys.argv[1]} is empty")
print(f"width_um = {box.width():.3f}")
print(f"height_um = {box.height():.3f}")
print(f"area_um2 = {box.width() * box.height():.2f}")
