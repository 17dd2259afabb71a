"""Layout picture of the drawn power stage."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, shown
LAYERS = [
    ((1, 0), "#30a030", "Activ"),
    ((5, 0), "#d04040", "GatPoly"),
    ((8, 0), "#4060ff", "Metal1"),
    ((10, 0), "#b0b0ff", "Metal2"),
    ((30, 0), "#ff80ff", "Metal3"),
    ((50, 0), "#80ffff", "Metal4"),
    ((67, 0), "#ffd080", "Metal5"),
    ((36, 0), "#ff4040", "MIM"),
    ((126, 0), "#ffb040", "TopMetal1"),
    ((134, 0), "#a0a0a0", "TopMetal2"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="pa_stage3")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)

    # load the top cell
    layout = db.Layout()
    layout.read(args.gds)
    if not layout.has_cell(args.cell):
        sys.exit(f"plot_layout: {args.gds} has no cell {args.cell}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = layout.cell(args.cell)

    # draw the layers, thick metals on top
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if layer in (126, 134) else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # write the picture
    box = layout.cell(args.cell).dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    print(f"plot_layout: {args.cell} is {box.width():.1f} by {box.height():.1f} um, writing {args.png}")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
