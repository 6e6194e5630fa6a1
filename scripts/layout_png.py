"""Small PNG of the drawn core from its GDS, for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (layer, datatype, colour), drawn bottom to top
    (64, 20, 0x7FB0FF),  # nwell
    (65, 20, 0x40C040),  # diffusion and taps
    (66, 20, 0xE04040),  # poly
    (67, 20, 0x9060C0),  # local interconnect
    (68, 20, 0x4080FF),  # metal 1
    (69, 20, 0xE0A020),  # metal 2
    (70, 20, 0x20B0B0),  # metal 3
    (89, 44, 0xC0C0C0),  # MIM top plate
    (71, 20, 0xD050D0),  # metal 4
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
