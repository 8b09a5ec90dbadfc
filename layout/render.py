import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour; drawn bottom to top
LAYERS = [
    (64, 20, 0xc8e6c9),  # nwell
    (65, 20, 0x4caf50),  # diff
    (65, 44, 0x81c784),  # tap
    (66, 20, 0xe53935),  # poly
    (67, 20, 0x8e24aa),  # li1
    (68, 20, 0x1e88e5),  # met1
    (69, 20, 0xfb8c00),  # met2
    (70, 20, 0x00897b),  # met3
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1600)
