"""Render a routed GDS to a small PNG with the kit's layer colours (KLayout, no display)."""
import sys

import klayout.lay as lay


def main(gds, layer_properties, png, width=640, height=640):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py GDS LYP PNG")
    main(*sys.argv[1:])
