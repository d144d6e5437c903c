# ------------------------------------------------------------
# cell_size.py  bounding box of a GDS top cell
# ------------------------------------------------------------
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"{sys.argv[1]}: {len(tops)} top cells where one was expected")
box = tops[0].dbbox()
print(f"{box.width():.3f} {box.height():.3f}")
