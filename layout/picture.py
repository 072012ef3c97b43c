import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Leaves to draw, given with -rd leaves="preamp detector"
for leaf in leaves.split():  # noqa: F821
    layout = os.path.join(ROOT, "build", "layout", "uluwa_%s.gds" % leaf)
    image = os.path.join(ROOT, "doc", "%s_layout.png" % leaf)
    if not os.path.exists(layout):
        raise SystemExit("picture: %s is missing (make layout)" % layout)
    view = pya.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 900, 900)
    print("picture: wrote %s" % image)
