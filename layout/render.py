# klayout -b -r layout/render.py -rd gds=FILE -rd layers=LYP -rd png=FILE
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image(png, width, max(200, int(width * box.height() / box.width()) + 40))
size = os.path.getsize(png)
if size > 200 * 1024:
    raise RuntimeError(f"{png}: {size} bytes, over 200 kB")
