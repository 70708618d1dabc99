"""Write a PNG of a drawn cell from its GDS (generates doc/kadlim_stage.png and doc/kadlim_top.png).

Run as: $PYTHON_EXE doc/layout_picture.py build/layout/CELL.gds doc/CELL.png [WIDTH]
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour
LAYERS = [
    ((64, 20), 0x9fc5e8),  # nwell
    ((65, 20), 0x93c47d),  # diffusion
    ((66, 20), 0xe06666),  # poly
    ((66, 13), 0xa64d79),  # poly resistor marker
    ((67, 20), 0xb4a7d6),  # local interconnect
    ((68, 20), 0x6fa8dc),  # metal 1
    ((69, 20), 0xf6b26b),  # metal 2
    ((70, 20), 0x8e7cc3),  # metal 3
    ((89, 44), 0xcc4125),  # MIM capacitor
    ((71, 20), 0x38761d),  # metal 4
    ((72, 20), 0x999999),  # metal 5
]


def main(gds, png, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (64, 65) else (1 if layer == 72 else 5)
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
