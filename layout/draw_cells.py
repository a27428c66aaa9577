# ----------------------------------------------------------------------
# draw_cells.py   GDS of every drawn cell
# ----------------------------------------------------------------------
# Run by `make gds`: klayout -zz -r layout/draw_cells.py -rd out=build/gds,
# with KLAYOUT_PATH on the kit's klayout folder so that SG13_dev is loaded.
# -rd cells=NAME,NAME draws only those. Each cell is drawn by the function
# draw_NAME of layout/NAME.py.

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

OUT = globals().get("out", "build/gds")
DRAWN = ["switch_quad", "lo_driver", "if_amp", "if_reference"]
CHOSEN = globals().get("cells", ",".join(DRAWN)).split(",")

# Each cell gets its own layout, so the PCells are drawn one at a time.
os.makedirs(OUT, exist_ok=True)
for name in CHOSEN:
    if name not in DRAWN:
        raise RuntimeError(f"no drawn cell {name}; the cells are {', '.join(DRAWN)}")
    draw = getattr(importlib.import_module(name), "draw_" + name)
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = draw(layout)
    path = os.path.join(OUT, sheet.cell.name + ".gds")
    sheet.finish(path)
    print(f"wrote {path}")
