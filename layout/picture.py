"""Writes the datasheet's picture of the drawn TIA from its GDS, and names this script in the PNG's own text.

    $PYTHON_EXE layout/picture.py build/layout/tia.gds doc/tia_layout.png
"""

import struct
import sys
import zlib

import pya

LAYERS = [  # layer, datatype, colour
    (31, 0, "#c8e6c9"), (1, 0, "#4caf50"), (128, 0, "#ff8a65"), (5, 0, "#d32f2f"), (8, 0, "#1e88e5"),
    (10, 0, "#8e24aa"), (30, 0, "#fb8c00"), (50, 0, "#00897b"), (67, 0, "#9e9e9e"), (36, 0, "#5d4037"),
    (126, 0, "#fdd835")]
WIDTH = 1600

gds, png = sys.argv[1:3]
view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
view.save_image_with_options(png, WIDTH, round(WIDTH * box.height() / box.width()), 0, 0, 0, box, False)

# generator note in a tEXt chunk after the header
with open(png, "rb") as file:
    data = file.read()
text = b"Software\0layout/picture.py from build/layout/tia.gds (make picture)"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(png, "wb") as file:
    file.write(data[:33] + chunk + data[33:])
