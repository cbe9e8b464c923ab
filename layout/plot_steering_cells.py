"""Leesteer steering cells plot"""

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/steering_cells.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/steering_cells.png"
LAYERS = [
    ("1/0", 0x2e8b57, "Activ"), ("14/0", 0xb0e0b0, "pSD"), ("5/0", 0xd0302a, "GatPoly"),
    ("8/0", 0x3060d0, "Metal1"), ("10/0", 0xe0a020, "Metal2"), ("30/0", 0x9040c0, "Metal3"),
    ("10/2", 0x000000, "Metal2 pins"), ("30/2", 0x000000, "Metal3 pins"),
]

# Load the layout and show the drawn layers only
print(f"plot_steering_cells: reading {gds}")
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

# Frame the block itself, since the PCells' marker texts reach beyond it
frame = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(frame)

# Write the picture
view.save_image_with_options(png, 1000, round(1000 * frame.height() / frame.width()), 0, 0, 0, frame, False)
print(f"plot_steering_cells: wrote {png}")
