"""Generates doc/envelope_dac_layout.png from the built envelope_dac GDS.

Run with a Python that has both the klayout module and matplotlib:
python3 scripts/plot_layout.py build/layout/envelope_dac.gds doc/envelope_dac_layout.png
"""

import argparse
import io
import sys

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image
import matplotlib.pyplot as plot
from matplotlib.patches import Patch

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
    parser = argparse.ArgumentParser(description="Draw a GDS layout as a small PNG with axes in um")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--cell", default="envelope_dac")
    parser.add_argument("--width", type=int, default=820, help="pixels across the drawn cell")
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
    box = cell.dbbox()
    if box.empty() or not (box.width() > 0 and box.height() > 0):
        sys.exit(f"plot_layout: cell {options.cell} is empty")
    print(f"plot_layout: {options.cell} is {box.width():.2f} um wide and {box.height():.2f} um high, "
          f"{box.width() * box.height():.0f} um2")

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

    # Render exactly the cell's bounding box at the axes' own size in pixels
    columns = options.width
    rows = max(1, round(columns * box.height() / box.width()))
    pixels = view.get_pixels_with_options(columns, rows, 0, 1, 0, box)
    picture = image.imread(io.BytesIO(pixels.to_png_data()), format="png")

    # Place the picture one to one on axes in um, with room for the labels and the legend
    # Any resampling of the picture blurs the dither patterns, which multiplies the file size.
    left, right, bottom, top, dpi = 70, 20, 50, 60, 100
    figure = plot.figure(figsize=((left + columns + right) / dpi, (bottom + rows + top) / dpi), dpi=dpi)
    axis = figure.add_axes((left / (left + columns + right), bottom / (bottom + rows + top),
                            columns / (left + columns + right), rows / (bottom + rows + top)))
    axis.imshow(picture, extent=(box.left, box.right, box.bottom, box.top), interpolation="none", aspect="auto")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    handles = [Patch(color=f"#{colour:06x}", label=name) for _, colour, name in LAYERS]
    axis.legend(handles=handles, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=len(LAYERS), fontsize=8,
                frameon=False, title=f"{options.cell}, {box.width():.1f} by {box.height():.1f} um",
                title_fontsize=9)
    figure.savefig(options.output, dpi=dpi)
    width, height = figure.canvas.get_width_height()
    print(f"plot_layout: wrote {options.output} ({width} by {height} pixels)")


if __name__ == "__main__":
    main()
