# Run by klayout -zz -r: the Metal4 stub of an array terminal for each pad offset in `offsets` (um from a
# track row, comma-separated), written to `out` as JSON [bottom, top, width, area in um2] per offset.
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from aalvane.layout import cells, wires  # noqa: E402

grid = wires.make_grid(db.Box(0, 0, 10000, 10000))
found = {}
for offset in offsets.split(","):
    y = 3 * grid.pitch[1] + round(float(offset) * 1000)
    box = cells.stub(grid, cells.Terminal("N", 4 * grid.pitch[0], y, "bottom", db.Point(0, y), 0))
    found[offset] = [box.bottom / 1000 - 1.8, box.top / 1000 - 1.8, box.width() / 1000, box.area() / 1e6]
with open(out, "w") as handle:
    json.dump(found, handle)
