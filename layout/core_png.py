"""Picture of a drawn block"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawing layers shown, by GDS number and datatype
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (89, 44): "capm",
    (71, 20): "met4",
}


def main(gds, png, width=1600):
    print(f"core_png: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)

    # Hide every layer but the drawing layers above
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"core_png: wrote {png} ({width} x {height}, {os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
