"""Picture of the routed logic"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
caption = sys.argv[3] if len(sys.argv) > 3 else ""

# keep the cells' outlines and the routing metals, drop fill
KEEP = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (189, 0)}
layout = db.Layout()
layout.read(gds)
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in KEEP:
        layout.delete_layer(index)
top = layout.top_cell()
box = top.dbbox()

# write the caption below the layout on a spare layer
if caption:
    text = db.DText(f"grelock_logic, flow/flow.py, {caption}", db.DTrans(box.left, box.bottom - 12.0))
    text.size = 8.0
    top.shapes(layout.layer(255, 0)).insert(text)
tmp = os.path.join(tempfile.mkdtemp(), "logic.gds")
layout.write(tmp)

# draw every level at 700 pixels wide
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("apply-text-trans", "true")
view.load_layout(tmp, True)
view.max_hier()
frame = top.dbbox().enlarged(4.0, 4.0)
view.zoom_box(frame)
view.save_image(png, 700, int(700 * frame.height() / frame.width()))
os.remove(tmp)
print(f"{png}: {os.path.getsize(png)} bytes")
