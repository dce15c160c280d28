"""Write the npn13G2v cells of the detector's sink from the kit's KLayout PCell."""
import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/npn.gds"

# draw one cell for each size, named as Magic reads it
layout = db.Layout()
layout.dbu = 0.001
for name, nx in (("npn13G2v_x1", 1),):
    pcell = layout.create_cell("npn13G2V", "SG13_dev", {"Nx": nx, "le": "2.5u"})
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    cell.flatten(True)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"npn.py: wrote {OUT}")
