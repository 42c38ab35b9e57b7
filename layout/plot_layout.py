"""Generates doc/coefarray_layout.png: the drawn coefficient array, from build/layout/coefarray.gds.

    python3 layout/plot_layout.py [GDS] [PNG]      (make plot-layout)

Draws with KLayout's layout view and the kit's layer colours, showing the layers that carry the
array's structure: the MIM units, their plates' metals (Metal5, TopMetal1, TopMetal2), Metal2..4
wiring, and the switches' diffusion and poly. Vias, implants and labels are left out so that the
picture stays readable at a small size.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/coefarray.gds"
    png = argv[2] if len(argv) > 2 else "doc/coefarray_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such file (make layout first)")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                       "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 980)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
