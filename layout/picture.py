import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# cell, width and height of its picture
PICTURES = [("quantizer", 1100, 700), ("ota", 700, 1100)]

# GDS layer, fill, dither pattern (0 solid, 1 hollow, others hatched)
LAYERS = [
    ("64/20", 0xd8d8c0, 1),   # nwell
    ("65/20", 0x40a040, 5),   # diffusion
    ("65/44", 0xa0a060, 5),   # tap
    ("66/20", 0xd03030, 9),   # poly
    ("67/20", 0x9050c0, 13),  # local interconnect
    ("68/20", 0x3060e0, 7),   # metal1
    ("69/20", 0xe09020, 11),  # metal2
    ("70/20", 0x20b0b0, 3),   # metal3
    ("71/20", 0xc04080, 1),   # metal4
]

# Cells named on the command line, or every cell
for cell, width, height in PICTURES:
    if sys.argv[1:] and cell not in sys.argv[1:]:
        continue
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "layout", cell + ".gds"), False)
    view.max_hier()
    view.clear_layers()
    for source, colour, pattern in LAYERS:
        node = pya.LayerPropertiesNode()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, "doc", cell + "_layout.png"), width, height)
