# ------------------------------------------------------------------------------
# plot_layout.py  picture of the drawn core for the datasheet
# ------------------------------------------------------------------------------
"""$PYTHON_EXE doc/plot_layout.py build/layout/core.gds doc/layout.png

Runs under the Python that carries KLayout's module ($PYTHON_EXE), with the
kit's layer properties, and writes a small PNG of the top cell.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH_PIXELS = 900


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: plot_layout.py LAYOUT.gds OUT.png\n")
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.stderr.write("plot_layout: no layout at %s\n" % source)
        return 1
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.stderr.write("plot_layout: no layer properties at %s\n" % LAYER_PROPERTIES)
        return 1

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None:
        sys.stderr.write("plot_layout: %s holds no single top cell\n" % source)
        return 1
    box = top.dbbox()
    height = max(1, int(WIDTH_PIXELS * box.height() / box.width()))
    view.save_image_with_options(target, WIDTH_PIXELS, height, 0, 0, 0, db.DBox(), False)
    print("layout picture: %s, %s, %.1f um x %.1f um" % (target, top.name, box.width(), box.height()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
