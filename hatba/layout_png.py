# HATBA layout picture

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# shown layers, bottom first: (layer, datatype, colour)
LAYERS = (
    (64, 18, 0x6060A0), (64, 20, 0x8080FF), (65, 20, 0x00A000), (66, 20, 0xD00000),
    (67, 20, 0xC080FF), (68, 20, 0x4080FF), (69, 20, 0xFF80C0), (70, 20, 0x00C0C0),
    (89, 44, 0xFFA040), (71, 20, 0xC0C000), (72, 20, 0x808080),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a drawn HATBA cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=800)
    args = parser.parse_args(argv)
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    print(f"layout_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
