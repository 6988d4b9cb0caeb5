# Generates doc/plots/core_layout.png from build/layout/core.gds with the kit's layer colours.
import os
import sys

import klayout.lay as lay

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
gds = os.path.join(root, "build", "layout", "core.gds")
png = os.path.join(root, "doc", "plots", "core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# MIM plates (met3, capm, met4) as outlines and their via3 arrays hidden, so the devices under
# them show
plates = {(70, 20), (71, 20), (89, 44)}
node = view.begin_layers()
while not node.at_end():
    props = node.current().dup()
    layer = (props.source_layer, props.source_datatype)
    if layer in plates or layer == (70, 44):
        props.dither_pattern = 1
        props.visible = layer != (70, 44)
        view.set_layer_properties(node, props)
    node.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 1400, 950)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
