# ============================================================================
# plot_core.py  picture of the drawn core for the datasheet
# ============================================================================
import os

import klayout.lay as lay

GDS    = os.environ.get("MFE_CORE_GDS", "build/gds/mfe_core.gds")
OUTPUT = os.environ.get("MFE_CORE_PNG", "doc/plots/core_layout.png")
WIDTH  = 900
HEIGHT = 720

# layers shown, bottom first: colour and KLayout stipple
SHOWN = {
    (31, 0):  (0xe4e4e4, 0),   # NWell
    (1, 0):   (0x2e9e3f, 0),   # Activ
    (5, 0):   (0xc8102e, 0),   # GatPoly
    (8, 0):   (0x1f5bd6, 5),   # Metal1
    (10, 0):  (0xd67a1f, 5),   # Metal2
    (30, 0):  (0x8a2be2, 9),   # Metal3
    (50, 0):  (0x14a3a3, 9),   # Metal4
    (67, 0):  (0xb5a000, 13),  # Metal5
    (126, 0): (0x7a4b2a, 13),  # TopMetal1
    (134, 0): (0xb8860b, 14),  # TopMetal2
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), (colour, stipple) in SHOWN.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
view.save_image(OUTPUT, WIDTH, HEIGHT)
print(f"plot_core: {OUTPUT}")
