#!/usr/bin/env python3
"""Plot a built GDS as a small PNG of its main drawing layers."""
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype: name, colour, opacity
LAYERS = [
    ((64, 20), "nwell", "#c8b400", 0.15),
    ((65, 20), "diff", "#2e9e2e", 0.45),
    ((65, 44), "tap", "#1f6f1f", 0.45),
    ((66, 20), "poly", "#d62728", 0.5),
    ((67, 20), "li", "#9467bd", 0.35),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#ff7f0e", 0.3),
    ((70, 20), "met3", "#17becf", 0.3),
    ((71, 20), "met4", "#7f7f7f", 0.3),
]


def plot(gds, out, cell_name=None, width_in=8.0):
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise SystemExit(f"layout_png: {gds}: {error}")
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise SystemExit(f"layout_png: {gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(width_in, width_in * (y1 - y0) / (x1 - x0) + 0.6))
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=min(1.0, alpha * 2), label=name))
    if not handles:
        raise SystemExit(f"layout_png: {gds}: no drawing layers")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    plot(args.gds, args.out, args.cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
