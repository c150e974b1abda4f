# ----------------------------------------------------------------------------
# plot.py -- picture and area of a drawn cell
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# ---------------------------------------------------------------- layers
# (layer, datatype), name, colour, opacity, from the bottom up
LAYERS = [
    ((64, 20), "nwell", "#d8d0a0", 0.35),
    ((65, 20), "diff",  "#3a9a3a", 0.55),
    ((65, 44), "tap",   "#2a6a2a", 0.55),
    ((66, 20), "poly",  "#c03030", 0.60),
    ((67, 20), "li1",   "#8050b0", 0.45),
    ((68, 20), "met1",  "#3070d0", 0.40),
    ((69, 20), "met2",  "#d08030", 0.40),
    ((70, 20), "met3",  "#30a0a0", 0.40),
]


class LayoutError(Exception):
    pass


def top_cell(library, name):
    """The named cell of a library, flattened."""
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LayoutError(f"no cell {name} in the library")
    return cells[name].copy(name + "_flat").flatten()


def bounding_box(cell):
    """Width and height of a cell's drawn shapes, in um."""
    box = cell.bounding_box()
    if box is None:
        raise LayoutError(f"cell {cell.name} is empty")
    (x0, y0), (x1, y1) = box
    return x1 - x0, y1 - y0


def layer_shapes(cell):
    """Polygon point arrays of a flattened cell, keyed by (layer, datatype)."""
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return shapes


def panels(width, height, aspect=4.0):
    """Number of slices a long cell is cut into, so that each is about aspect times as wide as high."""
    return max(1, round(width / height / aspect))


def draw(cell, title, path):
    width, height = bounding_box(cell)
    shapes = layer_shapes(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    count = panels(width, height)
    slice_width = width / count
    figure, axes_list = plt.subplots(count, 1, squeeze=False,
                                     figsize=(8, count * 8 * height / slice_width + 1.2), dpi=110)
    for index, axes in enumerate(axes_list[:, 0]):
        for key, name, colour, alpha in LAYERS:
            if key in shapes:
                axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                                   alpha=alpha, label=name))
        left = x0 + index * slice_width
        axes.set_xlim(left, left + slice_width)
        axes.set_ylim(y0, y1)
        axes.set_aspect("equal")
        axes.tick_params(labelsize=7)
        axes.set_ylabel("y (um)", fontsize=8)
    axes_list[0, 0].set_title(title, fontsize=10)
    axes_list[-1, 0].set_xlabel("x (um)", fontsize=8)
    handles, labels = axes_list[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture and area of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    options = parser.parse_args(argv)

    library = gdstk.read_gds(options.gds)
    cell = top_cell(library, options.cell)
    width, height = bounding_box(cell)
    area = width * height
    print(f"width_um = {width:.2f}")
    print(f"height_um = {height:.2f}")
    print(f"area_um2 = {area:.1f}")
    draw(cell, f"{options.cell}, {width:.1f} x {height:.1f} um drawn", options.png)


if __name__ == "__main__":
    try:
        main()
    except (LayoutError, OSError, RuntimeError) as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
