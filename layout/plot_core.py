# khc_core layout picture
import os
import pya

GDS = globals().get("gds", "build/layout/khc_core.gds")
PNG = globals().get("png", "doc/img/khc_core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# draw every level with the kit's colours, text and marker layers hidden
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (14, 0)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_layer_properties(it, node)
    it.next()
view.set_config("background-color", "#ffffff")
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 1100, 700)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
