#-------------------------------------------------------------------------------
# picture.py    PNG of a GDS with the kit's layer colours
#-------------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=FILE -rd png=FILE -rd layers=LYP -r layout/picture.py

import pya

WIDTH_PX = 1000

view = pya.LayoutView()
view.load_layout(gds, layers, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
height = int(WIDTH_PX * box.height() / box.width())
view.save_image(png, WIDTH_PX, height)
