# ----------------------------------------------------------------------
# plot_cells.py   PNG views of the drawn cells
# ----------------------------------------------------------------------
# Run by `make layout-png`: klayout -zz -r layout/plot_cells.py
# -rd gds=build/gds -rd doc=doc, with KLAYOUT_PATH on the kit's folder.

import os

import pya

GDS = globals().get("gds", "build/gds")
DOC = globals().get("doc", "doc")
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# layers shown: activ, gate poly, contact, metal 1 to 5, vias, MIM, wells and implants
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (14, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (36, 0)}
LONGEST = 800


for cell in ("switch_quad", "lo_driver", "if_amp", "if_reference"):
    path = os.path.join(GDS, cell + ".gds")
    if not os.path.exists(path):
        raise RuntimeError(f"missing {path}: run make gds first")

    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    scale = LONGEST / max(box.width(), box.height())
    target = os.path.join(DOC, cell + "_layout.png")
    view.save_image(target, round(box.width() * scale), round(box.height() * scale))
    print(f"wrote {target} ({os.path.getsize(target)} bytes)")
