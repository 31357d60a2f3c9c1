# Core layout picture

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (44, 0)}


def draw(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide markers and the thick-oxide wash
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"picture: wrote {png}, {width} by {height} pixels")


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
