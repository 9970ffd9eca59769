# Encoder layout picture

import os

import pya

GDS = "build/gds/encoder.gds"
PNG = "doc/encoder_layout.png"

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# hide implants, markers and text, which clutter the picture
for layer in view.each_layer():
    if layer.source_layer not in (1, 5, 8, 10, 19, 31):
        layer.visible = False

view.save_image(PNG, 1600, 620)
print(f"wrote {PNG} from {GDS}")
