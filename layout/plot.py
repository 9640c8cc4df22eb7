"""Plot of the drawn core."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")

# layer, datatype, name, colour, stipple (KLayout's index), drawn in this order
LAYERS = [
    (64, 20, "nwell", 0xd8d8a0, 1),
    (65, 20, "diff", 0x30a030, 0),
    (66, 20, "poly", 0xd03030, 0),
    (67, 20, "li", 0x9070d0, 5),
    (68, 20, "met1", 0x3070f0, 9),
    (69, 20, "met2", 0xe08020, 10),
    (70, 20, "met3", 0x20b0b0, 11),
]

# Open the layout
print(f"reading {GDS}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.load_layout(str(GDS), False)
view.clear_layers()

# Show only the layers that explain the floorplan
for layer, datatype, name, colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

# Label the ports from their text layers
for layer in (68, 70):
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/5@1"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)

# Write the picture
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 1800
height = round(width * box.height() / box.width())
view.save_image(str(PNG), width, height)
print(f"wrote {PNG} ({width} x {height} px, {PNG.stat().st_size // 1024} kB)")
