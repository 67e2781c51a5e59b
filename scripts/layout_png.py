"""Write a PNG picture of a GDS layout with the kit's layer colours.

Run as: klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd png=FILE -rd lyp=FILE [-rd size=900x700]
"""

import pya

# The variables gds, png, lyp and size come from klayout's -rd options.
width, height = (int(side) for side in globals().get("size", "900x700").split("x"))
print(f"layout_png: {gds} -> {png}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print("layout_png: written")
