import json
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

# The kit's library writes its preprocessed modules under fixed names in the temporary
# folder and deletes them again, so two drawings at once collide. Each run takes its own.
private = tempfile.mkdtemp(prefix="pcell")
os.environ["TMPDIR"] = private
tempfile.tempdir = private

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

shutil.rmtree(private, ignore_errors=True)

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
