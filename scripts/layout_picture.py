# Layout picture of the drawn core

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, as GDS layer, datatype and fill colour
LAYERS = [
    (64, 20, 0xC8E6C9, "nwell"),
    (65, 20, 0x4CAF50, "diffusion"),
    (66, 20, 0xE53935, "poly"),
    (67, 20, 0x8E24AA, "local interconnect"),
    (68, 20, 0x1E88E5, "metal1"),
    (69, 20, 0xF06292, "metal2"),
    (70, 20, 0x00ACC1, "metal3"),
    (89, 44, 0xFFB300, "MIM"),
    (71, 20, 0x7CB342, "metal4"),
    (72, 20, 0x6D4C41, "metal5"),
]


def main(arguments):
    if len(arguments) != 2:
        sys.stderr.write("usage: layout_picture.py LAYOUT.gds PICTURE.png\n")
        return 2
    source, picture = arguments

    # Load the layout in a view without a display
    print(f"layout_picture: reading {source}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.stderr.write(f"layout_picture: no top cell in {source}\n")
        return 1

    # Show the chosen layers, each with a half-transparent fill
    view.clear_layers()
    for number, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)

    # Write the picture of the whole top cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 900, 700)
    box = layout.top_cell().dbbox()
    print(f"layout_picture: wrote {picture}, cell {layout.top_cell().name}, "
          f"{box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
