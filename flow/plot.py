"""Picture of the routed logic"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from plot import picture  # noqa: E402

gds, png = sys.argv[1], sys.argv[2]
stamp = sys.argv[3] if len(sys.argv) > 3 else ""

# keep the cells' outlines and the routing metals, drop fill
KEEP = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (189, 0)}
layout = db.Layout()
layout.read(gds)
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in KEEP:
        layout.delete_layer(index)

picture(layout, png, 700, f"grelock_logic, flow/flow.py, {stamp}" if stamp else "", caption_size=8.0, margin=4.0)
