"""Write a small PNG of the core's GDS: python3 layout/picture.py GDS PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 900)
