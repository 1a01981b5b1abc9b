"""Draw a small PNG of the bank's GDS with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=620, height=800):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
