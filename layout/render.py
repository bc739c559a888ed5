import sys

import klayout.db as db
import klayout.lay as lay

# gds layer and datatype, colour, stipple
LAYERS = {
    "nwell": ((64, 20), 0xb0b0b0, 2), "diff": ((65, 20), 0x30a030, 2), "tap": ((65, 44), 0x60d060, 2),
    "poly": ((66, 20), 0xd02020, 2), "li": ((67, 20), 0x9040c0, 2), "m1": ((68, 20), 0x2050ff, 5),
    "m2": ((69, 20), 0xe040e0, 5), "m3": ((70, 20), 0x20c0c0, 5), "capm": ((89, 44), 0x909090, 5),
    "m4": ((71, 20), 0xc0a000, 5), "m5": ((72, 20), 0xff8000, 1),
}


def render(source, image, width=1200):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS.values():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width()) + 1
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(image, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:4]))
