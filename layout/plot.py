"""Plot a GDS file to a small PNG with KLayout's Python module: python plot.py IN.gds OUT.png [X1 X2]"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, draw order
LAYERS = [
    ((64, 20), 0x60a060),   # nwell
    ((67, 20), 0x3060c0),   # li
    ((68, 20), 0x4080ff),   # met1
    ((69, 20), 0xc040c0),   # met2
    ((70, 20), 0x40c0c0),   # met3
    ((89, 44), 0xe0a000),   # capm
    ((71, 20), 0xa0a040),   # met4
    ((72, 20), 0xc06040),   # met5
]


def main(gds, png, x1=None, x2=None, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    if x1 is not None:
        box = db.DBox(x1, box.bottom, x2, box.top)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, True)
    print(f"{png}: generated from {gds}")


if __name__ == "__main__":
    window = [float(value) for value in sys.argv[3:5]]
    main(sys.argv[1], sys.argv[2], *window)
