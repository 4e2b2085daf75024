# ------------------------------------------------------------------------------
# pcell.py   one kit PCell written to its own GDS file
# ------------------------------------------------------------------------------

# KLayout's Python is the only way to run the kit's PCells, so this step is
# not Tcl. Each device is drawn in a process of its own, because the PCell
# library keeps state between cells.

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

if len(sys.argv) < 4:
    sys.exit("usage: pcell.py PCELL NAME OUT.gds [PARAM=VALUE ...]")

pcell, name, out = sys.argv[1:4]
params = {}
for word in sys.argv[4:]:
    key, value = word.split("=", 1)
    params[key] = int(value) if value.isdigit() else value

layout = db.Layout()
variant = layout.create_cell(pcell, "SG13_dev", params)
if variant is None:
    sys.exit(f"the kit has no PCell {pcell}")
cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
cell.name = name
if cell.bbox().empty():
    sys.exit(f"{pcell} {params} drew nothing")
cell.write(out)
print(name, cell.dbbox())
