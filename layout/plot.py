# ============================================================================
# plot.py                      PNG of a GDS layout through KLayout
# ============================================================================
# klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png -rd width=1600

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Only the layers that show devices and wiring are drawn.
shown = {(66, 20), (65, 20), (64, 20), (66, 44), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (66, 13), (95, 20)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

width = int(globals().get("width", 1600))
box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
