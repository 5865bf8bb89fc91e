# Layout picture of a drawn cell

# KLayout runs macros in Python or Ruby only, so this script is not Tcl.

import os

import klayout.lay as lay

# kit layer colors; hide the cell outline, fill and implant helpers
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
hidden = {(189, 4), (14, 0), (44, 0), (28, 0), (52, 0), (111, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) not in hidden
    view.set_layer_properties(layer, props)
    layer.next()

# draw the whole cell, flat
view.select_cell_path([view.cellview(0).layout().cell(cell).cell_index()], 0)
view.max_hier()
view.zoom_fit()
# image size in pixels: -rd size=WIDTHxHEIGHT, tall for the S&H core by default
width, height = (int(side) for side in globals().get("size", "560x950").split("x"))
view.save_image(png, width, height)
print(f"plot_layout: wrote {png}")
