#!/usr/bin/env python3
"""Plot of the drawn core from its GDS: wells, diffusion, poly, metals and MIM, with the area."""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer and datatype, colour, opacity; drawn bottom up
LAYERS = [
    ((64, 20), "#d8d8a0", 0.5, "nwell"),
    ((65, 20), "#3aa03a", 0.7, "diff"),
    ((65, 44), "#3aa03a", 0.7, None),
    ((66, 20), "#d03030", 0.8, "poly"),
    ((67, 20), "#8040c0", 0.4, "li"),
    ((68, 20), "#3060d0", 0.35, "met1"),
    ((69, 20), "#d07020", 0.35, "met2"),
    ((70, 20), "#20a0a0", 0.3, "met3"),
    ((89, 44), "#a02070", 0.35, "capm"),
    ((71, 20), "#707070", 0.25, "met4"),
]


def main(gds, output):
    library = gdstk.read_gds(gds)
    top = [cell for cell in library.top_level() if cell.name == "core"]
    if not top:
        raise ValueError(f"{gds}: no top cell core")
    core = top[0]
    (x0, y0), (x1, y1) = core.bounding_box()
    figure, axes = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 1.0), dpi=90)
    for (layer, datatype), colour, alpha, name in LAYERS:
        polygons = core.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    area = (x1 - x0) * (y1 - y0)
    axes.set_title(f"core, {x1 - x0:.1f} x {y1 - y0:.1f} um, {area:.0f} um2 (drawn, layout/core.py)",
                   fontsize=10)
    handles = [h for h in axes.collections if h.get_label() and not h.get_label().startswith("_")]
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.18), fontsize=7, ncol=10,
                frameon=False)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CORE.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
