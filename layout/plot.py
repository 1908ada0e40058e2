# Layout pictures
# Generates doc/bias_layout.png and doc/ccii_layout.png from build/gds/*.gds.

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

for cell in sys.argv[1:] or ["bias", "ccii"]:
    source = f"build/gds/{cell}.gds"
    target = f"doc/{cell}_layout.png"

    # load the block with the kit's colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # write a small picture
    view.save_image(target, 900, 720)
    print(f"wrote {target} ({os.path.getsize(target) // 1024} kB)")
