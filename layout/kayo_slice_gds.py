# kayo_slice GDS finish and picture

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Add EXTBlock over each rppd, which Magic's GDS leaves out
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(marker) + marker).merged().sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"kayo_slice_gds: EXTBlock over {block.count()} resistor(s)")

# Draw the layout for the documents
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
box = top.dbbox()
width = 320
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"kayo_slice_gds: wrote {png}")
