# Usage: python3 layout/png.py IN.gds OUT.png [WIDTH], a small picture of a GDS cell drawn by KLayout in batch

import sys

import klayout.lay as lay

LAYERS = [  # layer, datatype, colour, dither pattern
    (64, 20, 0x9090ff, 1), (65, 20, 0x30c030, 0), (65, 44, 0x308030, 0), (125, 44, 0xe0c000, 2),
    (66, 20, 0xe03030, 0), (67, 20, 0x8040c0, 5), (68, 20, 0x3050ff, 5), (69, 20, 0xff60c0, 9),
    (70, 20, 0x40d0d0, 9),
]


def main(src, out, width=1400):
    view = lay.LayoutView()
    view.load_layout(src, True)
    for layer, kind, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{kind}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(out, width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1400)
