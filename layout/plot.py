"""Generates doc/plots/pd_layout.png from build/layout/pd.gds (make layout-png)."""
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
title = sys.argv[3] if len(sys.argv) > 3 else ""
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(sys.argv[4]) if len(sys.argv) > 4 else 900, int(sys.argv[5]) if len(sys.argv) > 5 else 900)
