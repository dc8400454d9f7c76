# Picture of a drawn cell's top level: layout/snapshot.py GDS PNG (KLayout in batch, no GUI)
import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
lyp = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                    "ihp-sg13g2/libs.tech/klayout/tech/*.lyp")))
if lyp:
    view.load_layer_props(lyp[0])
view.add_missing_layers()
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = True
    view.set_layer_properties(it, props)
    it.next()
view.max_hier()
cell = view.cellview(0).cell
box = cell.dbbox().enlarged(0.03 * max(cell.dbbox().width(), cell.dbbox().height()))
height = int(round(WIDTH * box.height() / box.width()))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)
print("%s: %d x %d px" % (png, WIDTH, height))
