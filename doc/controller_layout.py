# =============================================================================
# controller_layout.py  generates controller_layout.png from the routed controller
# =============================================================================
# Run from the project's root after make flow:
#   $PYTHON_EXE doc/controller_layout.py
# Reads the stock flow's final GDS under build/flow and writes
# doc/controller_layout.png.

import sys

import klayout.lay as lay

GDS   = "build/flow/results/sky130hd/sar_ctrl/base/6_final.gds"
PNG   = "doc/controller_layout.png"
WIDTH = 800

# Drawn layers and their colours (GDS layer, datatype, colour, name). The
# supply straps on metal4 and metal5 are hatched, so the cells show through.
LAYERS = [
    (64, 20, 0x3a5f2a, "nwell"),
    (65, 20, 0x2e8b57, "diffusion"),
    (66, 20, 0xc03030, "poly"),
    (67, 20, 0x9370db, "local interconnect"),
    (68, 20, 0x4169e1, "metal1"),
    (69, 20, 0xd2691e, "metal2"),
    (70, 20, 0x20b2aa, "metal3"),
    (71, 20, 0x808080, "metal4"),
    (72, 20, 0xdaa520, "metal5"),
]
HATCHED = (71, 72)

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
    props.dither_pattern = 5 if layer in HATCHED else 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width()) + 20
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height})", file=sys.stderr)
