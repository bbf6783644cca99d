import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

device, params, path, name = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3], sys.argv[4]

layout = pya.Layout()
layout.technology_name = "sg13g2"
drawn = layout.create_cell(device, "SG13_dev", params)
if drawn is None or drawn.bbox().empty():
    sys.exit(f"pcell.py: SG13_dev {device} {params} drew nothing")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(drawn.cell_index(), pya.Trans()))
top.flatten(True)
top.write(path)
