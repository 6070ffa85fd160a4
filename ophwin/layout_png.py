"""Renders a drawn cell's GDS to a small PNG for the documentation.

    $PYTHON_EXE -m ophwin.layout_png build/gds/CELL.gds doc/CELL_layout.png WIDTH HEIGHT

It needs KLayout's Python module and the kit's layer colours ($PDK_ROOT/sky130A).
"""

import os
import sys


def render(gds, png, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                         "sky130A.lyp")
    view.load_layer_props(props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    render(argv[1], argv[2], int(argv[3]), int(argv[4]))


if __name__ == "__main__":
    main(sys.argv)
