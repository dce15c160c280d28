"""Generates doc/plots/pd_layout.png from build/layout/pd.gds with KLayout (make layout-png)."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay


def picture(layout, png, width, caption="", caption_size=3.0, margin=2.0):
    """Draw every level of the layout's top cell into a PNG `width` pixels wide, the caption below it."""
    top = layout.top_cell()
    box = top.dbbox()

    # write the caption below the layout on a spare layer
    if caption:
        text = db.DText(caption, db.DTrans(box.left, box.bottom - 2 * caption_size))
        text.size = caption_size
        top.shapes(layout.layer(255, 0)).insert(text)
    tmp = os.path.join(tempfile.mkdtemp(), "picture.gds")
    layout.write(tmp)

    # draw at the given width, the height as the layout's
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.load_layout(tmp, True)
    view.max_hier()
    frame = top.dbbox().enlarged(margin, margin)
    view.zoom_box(frame)
    view.save_image(png, width, int(width * frame.height() / frame.width()))
    os.remove(tmp)
    print(f"{png}: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    gds, png = sys.argv[1], sys.argv[2]
    stamp = sys.argv[3] if len(sys.argv) > 3 else ""
    layout = db.Layout()
    layout.read(gds)
    picture(layout, png, 1100, f"pd, build/layout/pd.gds, {stamp}" if stamp else "")
