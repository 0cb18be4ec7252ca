# Block layout picture
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pi_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/pi_core_layout.png"
largest = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

# layers drawn, bottom to top: (layer, datatype, colour)
layers = [
    (1, 0, 0x00CC66),     # Activ
    (5, 0, 0xD02020),     # GatPoly
    (128, 0, 0x8040C0),   # PolyRes
    (8, 0, 0x3060E0),     # Metal1
    (10, 0, 0xE0A000),    # Metal2
    (30, 0, 0x20B0B0),    # Metal3
    (50, 0, 0xC040A0),    # Metal4
    (67, 0, 0x808000),    # Metal5
    (126, 0, 0x606060),   # TopMetal1
    (134, 0, 0xB06030),   # TopMetal2
]

# load the layout into a headless view
print(f"reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
top = layout.top_cell()
view.select_cell(top.cell_index(), 0)
view.max_hier()

# draw each layer in its own colour, upper metals as outlines
view.clear_layers()
for number, datatype, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if number in (126, 134) else 0
    props.transparent = number in (126, 134)
    view.insert_layer(view.end_layers(), props)

# fit the whole cell and save a small image, its longer side at most largest pixels
view.zoom_fit()
box = top.dbbox()
if box.width() >= box.height():
    width = largest
    height = max(200, int(width * box.height() / box.width()) + 20)
else:
    height = largest
    width = int(height * box.width() / box.height()) + 20
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
