"""Renders a GDS to a PNG with the kit's layer colours: picture.py GDS LAYERS PNG [WIDTH]."""

import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: picture.py GDS LAYER_PROPERTIES PNG [WIDTH]")
    gds, layers, png = argv[:3]
    width = int(argv[3]) if len(argv) == 4 else 900
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
