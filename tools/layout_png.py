#!/usr/bin/env python3
#-----------------------------------------------------------------
# layout_png.py  datasheet picture of a drawn cell
#-----------------------------------------------------------------
"""Render one cell of a GDS file to a datasheet PNG with a scale bar."""

import argparse
import io
import math
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay
import matplotlib
matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layers shown, in legend order, and the palette used when the kit's
# layer properties are missing
SHOWN = (
    ((31, 0),  "NWell",      "#2e8b57"),
    ((1, 0),   "Activ",      "#00d000"),
    ((5, 0),   "GatPoly",    "#d04020"),
    ((8, 0),   "Metal1",     "#3090ff"),
    ((10, 0),  "Metal2",     "#b0b0c0"),
    ((30, 0),  "Metal3",     "#e02020"),
    ((50, 0),  "Metal4",     "#90e030"),
    ((67, 0),  "Metal5",     "#e0c030"),
    ((36, 0),  "MIM",        "#20a0a0"),
    ((126, 0), "TopMetal1",  "#ffd8a0"),
    ((189, 0), "prBoundary", "#a040ff"),
)

BACKGROUND = "#000000"
DPI        = 100
MARGIN     = 0.04


def kit_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    path = pathlib.Path(root) / LAYER_PROPERTIES
    return path if path.is_file() else None


def load_cell(gds, name):
    if not gds.is_file():
        sys.exit(f"layout_png: no layout {gds}, run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"layout_png: no cell {name} in {gds}")
    if cell.bbox().empty():
        sys.exit(f"layout_png: cell {name} in {gds} is empty")
    return cell.dbbox()


def fixed_palette(view):
    for index, ((layer, datatype), name, colour) in enumerate(SHOWN):
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 1 if name == "prBoundary" else 5 + index % 8
        view.insert_layer(view.end_layers(), node)


def open_view(gds, cell, properties):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).set_cell_name(cell)
    if properties:
        view.load_layer_props(str(properties))
    else:
        view.clear_layers()
        fixed_palette(view)
    view.max_hier()
    return view


def shown_layers(view):
    wanted = {f"{layer}/{datatype}": name for (layer, datatype), name, _ in SHOWN}
    found = {}
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        source = node.source.split("@")[0]
        node.visible = source in wanted and source not in found
        if node.visible:
            found[source] = node
        entry.next()
    return [(wanted[key], found[key]) for key in wanted if key in found]


def scale_length(width):
    target = width / 5
    step = 10 ** math.floor(math.log10(target))
    return max(m * step for m in (1, 2, 5) if m * step <= target)


def render(gds, cell, out, width):
    box = load_cell(gds, cell)
    properties = kit_properties()
    view = open_view(gds, cell, properties)
    layers = shown_layers(view)
    if not layers:
        sys.exit(f"layout_png: none of the shown layers is in {gds}")

    # picture area, with a margin for the scale bar
    margin = MARGIN * max(box.width(), box.height())
    area = box.enlarged(margin, margin)
    picture_width = round(0.75 * width)
    picture_height = round(picture_width * area.height() / area.width())
    pixels = view.get_pixels_with_options(picture_width, picture_height, 1, 2, 0, area)
    picture = mpimg.imread(io.BytesIO(pixels.to_png_data()), format="png")

    # figure with the picture at one pixel per pixel
    title, footer = 40, 30
    height = picture_height + title + footer
    figure = plt.figure(figsize=(width / DPI, height / DPI), dpi=DPI)
    axis = figure.add_axes([0.0, footer / height, picture_width / width, picture_height / height])
    axis.imshow(picture, extent=(area.left, area.right, area.bottom, area.top),
                interpolation="nearest")
    axis.set_axis_off()

    # scale bar
    length = scale_length(box.width())
    x0 = box.left
    y0 = area.bottom + 0.45 * margin
    axis.add_patch(patches.Rectangle((x0, y0), length, 0.18 * margin, color="white"))
    axis.text(x0 + length + 0.3 * margin, y0 + 0.09 * margin, f"{length:g} um",
              color="white", va="center", fontsize=9)

    # legend of the shown layers
    handles = []
    for name, node in layers:
        fill = f"#{node.eff_fill_color(True) & 0xFFFFFF:06x}"
        frame = f"#{node.eff_frame_color(True) & 0xFFFFFF:06x}"
        hollow = name == "prBoundary"
        handles.append(patches.Patch(facecolor="none" if hollow else fill, edgecolor=frame,
                                     label=name))
    legend = figure.legend(handles=handles, loc="upper left", fontsize=8, frameon=False,
                           bbox_to_anchor=(picture_width / width + 0.02, 1 - title / height))
    legend.set_title("layers shown", prop={"size": 8})

    palette = "kit layer colours" if properties else "fixed palette"
    figure.suptitle(f"{cell}, {box.width():.1f} x {box.height():.1f} um", x=0.5,
                    y=1 - 8 / height, va="top", fontsize=11)
    figure.text(0.01, 6 / height, f"drawn layout {gds.name} (make layout), {palette}, "
                "rendered by tools/layout_png.py", fontsize=7, color="#404040")

    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, facecolor="white",
                   metadata={"Software": "tools/layout_png.py",
                             "Description": f"Generated from {gds.name}, cell {cell}"})
    plt.close(figure)
    print(f"{out}: {width} x {height} pixels, {out.stat().st_size // 1024} kB, "
          f"{cell} {box.width():.1f} x {box.height():.1f} um, {palette}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--cell", default="core")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = parser.parse_args()
    render(args.gds, args.cell, args.out, args.width)


if __name__ == "__main__":
    main()
