"""Leesteer driver bank plot"""

import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/driver_bank.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/driver_bank.png"
LAYERS = [
    ("31/0", 0xe8e0c0, "NWell"), ("1/0", 0x2e8b57, "Activ"), ("5/0", 0xd0302a, "GatPoly"),
    ("8/0", 0x3060d0, "Metal1"), ("10/0", 0xe0a020, "Metal2"), ("30/0", 0x9040c0, "Metal3"),
    ("50/0", 0x20a0a0, "Metal4"), ("10/2", 0x000000, "Metal2 pins"), ("30/2", 0x000000, "Metal3 pins"),
]

# Load the layout and show the drawn layers only
print(f"plot_driver_bank: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for source, colour, name in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = source
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write the picture
view.save_image_with_options(png, 1000, 840, 0, 0, 0, view.box(), False)
print(f"plot_driver_bank: wrote {png}")
