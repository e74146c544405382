# klayout -zz -r doc/alduo_csa4_picture.py [-rd gds=...] [-rd lyp=...] [-rd out=...]
import pya

gds = globals().get("gds", "build/block/results/alduo/alduo_csa4/base/6_final.gds")
lyp = globals().get("lyp", "build/platform/alduo/alduo.lyp")
out = globals().get("out", "doc/alduo_csa4.png")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Implants, wells and markers hide the wiring, so only diffusion, poly, li1 and the metals are drawn
SHOWN = {(65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
         (71, 20), (71, 44), (72, 20)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()

view.save_image(out, 900, 820)
print(f"picture: {out}")
