import os
import pya

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
GDS = globals().get("gds", "build/gds/vco_core.gds")
PNG = globals().get("png", "doc/plots/vco_core_layout.png")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(PDK, "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the implant, marker and fill layers so that the wiring reads
hidden = {(14, 0), (7, 0), (31, 0), (32, 0), (40, 0), (44, 0), (51, 0), (52, 0), (63, 0), (111, 0), (128, 0), (28, 0),
          (189, 4), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    info = view.cellview(0).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
    if info is None or (info.layer, info.datatype) in hidden:
        props.visible = False
    layer.next()

view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, 900, 900)
print("wrote %s" % PNG)
