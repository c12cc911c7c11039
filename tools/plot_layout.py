"""Render a GDS cell to PNG with the kit's layer colours: python3 tools/plot_layout.py GDS PNG"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=960):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
