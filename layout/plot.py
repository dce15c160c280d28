"""Generates doc/plots/pd_layout.png from build/layout/pd.gds with KLayout (make layout-png)."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
caption = sys.argv[3] if len(sys.argv) > 3 else ""

# copy the layout and write the caption below it on a spare layer
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
if caption:
    text = db.DText(f"pd, build/layout/pd.gds, {caption}", db.DTrans(box.left, box.bottom - 6.0))
    text.size = 3.0
    top.shapes(layout.layer(255, 0)).insert(text)
tmp = os.path.join(tempfile.mkdtemp(), "caption.gds")
layout.write(tmp)

# draw every level at a width of 1100 pixels, the height as the layout's
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("apply-text-trans", "true")
view.load_layout(tmp, True)
view.max_hier()
b = top.dbbox().enlarged(2.0, 2.0)
view.zoom_box(b)
view.save_image(png, 1100, int(1100 * b.height() / b.width()))
os.remove(tmp)
