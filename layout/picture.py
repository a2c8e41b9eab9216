"""A PNG of a GDS with the kit's layer colours: picture.py GDS PNG [WIDTH HEIGHT]."""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: picture.py GDS PNG [WIDTH HEIGHT]")
    gds, png = sys.argv[1:3]
    width, height = (int(value) for value in sys.argv[3:]) if len(sys.argv) == 5 else (640, 880)
    if not os.path.isfile(gds):
        sys.exit(f"picture.py: no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
