# Layout picture
# Run as: klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png

import os

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write a small picture with the layout's own aspect ratio
box = view.active_cellview().layout().top_cell().dbbox()
width = 1000
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"render: wrote {png}")
