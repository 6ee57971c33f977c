"""Generates the picture of the drawn array, doc/dac_array_layout.png, from build/gds/dac_array.gds."""

import os
import sys

import klayout.lay as lay

# Poly, diffusion, n-well, met1 to met4; met5 would cover the switch row.
SHOWN = {(66, 20), (65, 20), (64, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main(gds="build/gds/dac_array.gds", png="doc/dac_array_layout.png", width="1000"):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()
    box = view.cellview(0).cell.dbbox().enlarged(10, 10)
    view.zoom_box(box)
    width = int(width)
    view.save_image(png, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:])
