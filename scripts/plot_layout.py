"""Generates doc/envelope_dac_layout.png from the built envelope_dac GDS.

Run with the Python that has the klayout module:
$PYTHON_EXE scripts/plot_layout.py build/layout/envelope_dac.gds doc/envelope_dac_layout.png
"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype and fill colour, drawn bottom up
LAYERS = [
    ((31, 0), 0xC8E6C9, "NWell"),
    ((1, 0), 0x66BB6A, "Activ"),
    ((5, 0), 0xE53935, "GatPoly"),
    ((8, 0), 0x1E88E5, "Metal1"),
    ((10, 0), 0xFB8C00, "Metal2"),
    ((30, 0), 0x8E24AA, "Metal3"),
    ((50, 0), 0x6D4C41, "Metal4"),
]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw a GDS layout as a small PNG")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--cell", default="envelope_dac")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args(arguments)

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(options.gds)
    except RuntimeError as error:
        sys.exit(f"plot_layout: cannot read {options.gds}: {error}")
    cell = layout.cell(options.cell)
    if cell is None:
        sys.exit(f"plot_layout: no cell {options.cell} in {options.gds}")
    print(f"plot_layout: {options.cell} is {cell.dbbox().width():.1f} by {cell.dbbox().height():.1f} um")

    # Set up the view with one style per layer
    view = lay.LayoutView()
    index = view.load_layout(options.gds, True)
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if number == 31 else 5
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Save at the aspect ratio of the cell
    box = cell.dbbox()
    height = max(1, round(options.width * box.height() / box.width()))
    view.save_image_with_options(options.output, options.width, height, 0, 1, 0, db.DBox(), False)
    print(f"plot_layout: wrote {options.output} ({options.width} by {height} pixels)")


if __name__ == "__main__":
    main()
