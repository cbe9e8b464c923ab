"""Leesteer source matrix plot"""

# Generates doc/source_matrix.png from the drawn matrix.

import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/source_matrix.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/source_matrix.png"
LAYERS = [
    ("1/0", 0x2e8b57, "Activ"), ("14/0", 0xb0e0b0, "pSD"), ("5/0", 0xd0302a, "GatPoly"),
    ("8/0", 0x3060d0, "Metal1"), ("10/0", 0xe0a020, "Metal2"), ("30/0", 0x9040c0, "Metal3"),
    ("10/2", 0x000000, "Metal2 pins"),
]

# Load the layout and show the drawn layers only
print(f"plot_source_matrix: reading {gds}")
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
view.save_image_with_options(png, 900, 1000, 0, 0, 0, view.box(), False)
print(f"plot_source_matrix: wrote {png}")
