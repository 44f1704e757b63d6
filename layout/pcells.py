# Kit device cells to GDS
#
# usage: pcells.py OUT.gds CELLNAME DEVICE [PARAM=VALUE ...]
# Writes one cell CELLNAME holding the kit's KLayout PCell DEVICE (library
# SG13_dev). The PCell's own cell is renamed CELLNAME_pcell and KLayout's
# context cell is left out, because every block's variant of a device has the
# kit's name and one GDS read into Magic would replace another's.
import atexit
import os
import shutil
import sys
import tempfile

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path.insert(0, kit)
sys.path.insert(0, kit + "/pycell4klayout-api/source/python")

# The kit's PyCell library preprocesses some modules into fixed file names in
# the temp folder and deletes them again, so two builds at once (signoff's
# fault copies) delete each other's files. Each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


if len(sys.argv) < 4:
    sys.exit("usage: pcells.py OUT.gds CELLNAME DEVICE [PARAM=VALUE ...]")
out, name, device = sys.argv[1:4]
params = dict((key, value(text)) for key, text in (arg.split("=", 1) for arg in sys.argv[4:]))

# build the device and wrap it in a named cell
layout = db.Layout()
device_cell = layout.create_cell(device, "SG13_dev", params)
if device_cell is None:
    sys.exit(f"pcells.py: no device {device} in SG13_dev")
device_cell.name = name + "_pcell"
top = layout.create_cell(name)
top.insert(db.CellInstArray(device_cell.cell_index(), db.Trans()))
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
box = device_cell.bbox()
print(f"pcells.py: {name} ({device} {params}) {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um, origin offset {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f}")
