# ------------------------------------------------------------------
# dac6_layout_plot.py   picture of the built dac6 layout
# ------------------------------------------------------------------
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac6.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/dac6_layout.png"
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 720)
print(f"wrote {png}")
