import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wakiq_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/wakiq_core_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()

# text, heat, marker, pin and label layers only clutter a whole-cell picture
hidden = (63, 51, 52, 111, 40, 128, 32, 28)
for layer in view.each_layer():
    if layer.source_layer in hidden or layer.source_datatype in (2, 25):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 760)
