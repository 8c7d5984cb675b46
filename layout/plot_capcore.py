# Generates doc/capcore.png, the picture of the drawn core, from build/capcore.gds with
# KLayout's LayoutView (the klayout module of $PYTHON_EXE). Metal3 to metal5 and the MIM
# layers show the array, metal1/metal2 and the device layers the switch row.
import os
import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "capcore.gds")
PNG = os.path.join(ROOT, "doc", "capcore.png")

# (layer, datatype, name, fill colour, dither pattern), drawn bottom to top
LAYERS = [
    (64, 20, "nwell", 0x9cc9a6, 5),
    (65, 20, "diff", 0x2e9e3e, 0),
    (65, 44, "tap", 0x5fbf6a, 0),
    (66, 20, "poly", 0xd23c3c, 0),
    (67, 20, "li", 0x8a5ad0, 9),
    (68, 20, "met1", 0x3a6fd8, 9),
    (69, 20, "met2", 0xd07fd0, 9),
    (70, 20, "met3", 0x2fb5b5, 9),
    (89, 44, "capm", 0xe0a030, 5),
    (71, 20, "met4", 0x8c8c3c, 9),
    (97, 44, "cap2m", 0xf0c060, 5),
    (72, 20, "met5", 0x606060, 3),
]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for layer, dtype, name, colour, dither in LAYERS:
    lp = lay.LayerPropertiesNode()
    lp.source = "%d/%d@1" % (layer, dtype)
    lp.name = name
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = dither
    lp.width = 1
    view.insert_layer(view.end_layers(), lp)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 1100, 780)
print("wrote", os.path.relpath(PNG, ROOT))
