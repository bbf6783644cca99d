import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=800)
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(arguments.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

box = view.cellview(0).cell.dbbox()
box = box.enlarged(0.03 * box.width(), 0.03 * box.width())
height = round(arguments.width * box.height() / box.width())
view.zoom_box(box)
view.save_image(arguments.png, arguments.width, height)
