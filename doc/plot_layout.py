# ==============================================================================
# plot_layout.py   PNG of the drawn core from its built GDS
# ==============================================================================
"""Run as $PYTHON_EXE doc/plot_layout.py build/layout/liptrak_error_amp.gds doc/layout.png"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds, png, width=1200):
    if not os.path.isfile(gds):
        print(f"plot_layout: {gds} does not exist", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
    height = max(200, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"plot_layout: {png}, {box.width():.1f} um by {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
