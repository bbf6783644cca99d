import argparse
import os
import sys

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=800)
arguments = parser.parse_args()

root = os.environ.get("PDK_ROOT")
if not root:
    sys.exit("picture.py: PDK_ROOT (the folder that holds the ihp-sg13g2 kit) is not set")

# Every setting that changes the pixels is given, so that a KLayout set up otherwise draws
# the same bytes.
view = lay.LayoutView()
for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                    ("text-font", "0"), ("default-text-size", "0.1"), ("text-lazy-rendering", "true"),
                    ("highres-mode", "false"), ("subres-mode", "false"), ("bitmap-oversampling", "1"),
                    ("drawing-workers", "1"), ("no-stipple", "false"), ("stipple-offset", "true")):
    view.set_config(name, value)
view.load_layout(arguments.gds, True)
view.load_layer_props(os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

box = view.cellview(0).cell.dbbox()
box = box.enlarged(0.03 * box.width(), 0.03 * box.width())
height = round(arguments.width * box.height() / box.width())
view.save_image_with_options(arguments.png, arguments.width, height, 0, 1, 0, box, False)
