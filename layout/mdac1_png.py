# Picture of the drawn mdac1 for the datasheet: build/layout/mdac1.gds -> docs/mdac1_layout.png
# Usage: python3 layout/mdac1_png.py GDS PNG LAYER_PROPERTIES
import sys
import klayout.lay as lay

gds, png, lyp = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")     # the PCells' device names would cover the rows
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image_with_options(png, 1000, int(1000 * box.height() / box.width()), 0, 0, 0, box.enlarged(2.0, 2.0), False)
