import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern
LAYERS = [
    ((64, 20), 0xd8e8d0, 0x80a070, 1),   # nwell
    ((65, 20), 0x60b060, 0x308030, 0),   # diffusion
    ((66, 20), 0xd04040, 0xa02020, 0),   # poly
    ((67, 20), 0x9070c0, 0x603090, 1),   # li
    ((68, 20), 0x4080e0, 0x2050b0, 1),   # met1
    ((69, 20), 0xe0a040, 0xb07010, 1),   # met2
    ((70, 20), 0x40c0c0, 0x208080, 0),   # met3
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(index).layout()

    for (layer, datatype), fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    box = layout.top_cell().dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))

    # doc/core.png is generated here: remake it with `make layout-png`, never edit it
    width = 600
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
