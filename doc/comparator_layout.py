# =============================================================================
# comparator_layout.py  generates comparator_layout.png from the drawn core
# =============================================================================
# Run from the project's root after make layout:
#   $PYTHON_EXE doc/comparator_layout.py
# Reads build/layout/comparator.gds and writes doc/comparator_layout.png.

import sys

import klayout.db as db
import klayout.lay as lay

GDS   = "build/layout/comparator.gds"
PNG   = "doc/comparator_layout.png"
WIDTH = 1600

# Drawn layers and their colours (GDS layer, datatype, fill, outline)
LAYERS = [
    (64, 20, 0x3a5f2a, "nwell"),
    (65, 20, 0x2e8b57, "diffusion"),
    (65, 44, 0x6b8e23, "tap"),
    (66, 20, 0xc03030, "poly"),
    (67, 20, 0x9370db, "local interconnect"),
    (68, 20, 0x4169e1, "metal1"),
    (69, 20, 0xd2691e, "metal2"),
    (70, 20, 0x20b2aa, "metal3"),
    (89, 44, 0xdaa520, "capm"),
    (71, 20, 0xb0b0b0, "metal4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer in (71, 89) else 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width()) + 20
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height})", file=sys.stderr)
