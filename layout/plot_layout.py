import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour and stipple index
LAYERS = [
    ((64, 20), 0xd8f0d0, 0x60a060, 1),   # nwell
    ((65, 20), 0x80c080, 0x308030, 0),   # diff
    ((66, 20), 0xe04040, 0xa02020, 0),   # poly
    ((67, 20), 0xa080c0, 0x604080, 0),   # li1
    ((68, 20), 0x4060e0, 0x2040a0, 5),   # met1
    ((69, 20), 0xe0a040, 0xa06020, 6),   # met2
    ((70, 20), 0x40c0c0, 0x208080, 7),   # met3
    ((89, 44), 0xc04080, 0x802050, 9),   # capm
    ((71, 20), 0x808080, 0x404040, 8),   # met4
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell_index = view.load_layout(args.gds, True)
    layout = view.cellview(cell_index).layout()
    if layout.top_cell() is None:
        sys.exit(f"{args.gds}: no top cell")
    view.clear_layers()
    for (layer, datatype), fill, frame, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    box = layout.top_cell().dbbox()
    if args.window:
        box = db.DBox(*args.window)
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
