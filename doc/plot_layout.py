# draws doc/lintock_core.png from the core's GDS, which `make doc/lintock_core.png` writes with Magic
import sys
import klayout.lay as lay

gds, png, layers = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1000)
