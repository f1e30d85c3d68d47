"""Picture of a GDS in the kit's layer colours, turned to lie wide"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Turn a cell much taller than wide by 90 degrees inside a wrapper cell. A
# nearly square one, such as the top level, stays upright as it is placed.
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
angle = 1 if box.height() > 1.5 * box.width() else 0
view_cell = layout.create_cell("picture")
view_cell.insert(db.DCellInstArray(top.cell_index(), db.DTrans(angle, False, 0, 0)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.select_cell(view_cell.cell_index(), index)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Size the picture to the cell as shown, 1200 pixels along its longer side
shown_width, shown_height = (box.height(), box.width()) if angle else (box.width(), box.height())
if shown_width >= shown_height:
    width = 1200
    height = max(200, round(width * shown_height / shown_width))
else:
    height = 1200
    width = max(200, round(height * shown_width / shown_height))
view.save_image(png, width, height)
print(f"picture: wrote {png}")
