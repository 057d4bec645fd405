# ==============================================================================
# render.py  picture of a drawn layout
# ==============================================================================

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1400, 870


def main():
    source, target = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(source, 0)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    view.save_image(target, WIDTH, HEIGHT)
    print("wrote %s" % target)


if __name__ == "__main__":
    main()
