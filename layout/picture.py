# Layout picture of a drawn cell
# Run: klayout -zz -r layout/picture.py -rd gds=build/layout/int1.gds -rd png=doc/int1_layout.png
import os
import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# Show the layers that tell the floorplan, not the implants and markers
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (36, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.max_hier()
view.zoom_fit()
print("layout picture: writing", png)
view.save_image(png, 900, 1050)
