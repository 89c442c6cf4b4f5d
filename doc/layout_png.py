#!/usr/bin/env python3
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
from matplotlib.patches import Patch, Polygon   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# bottom to top, without contacts and implants
LAYERS = [((64, 20), "n-well", "#c8e6c9"), ((65, 20), "diffusion", "#a5d6a7"),
          ((65, 44), "tap", "#ffcc80"), ((66, 20), "poly", "#e57373"),
          ((67, 20), "li1", "#ce93d8"), ((68, 20), "met1", "#64b5f6"),
          ((69, 20), "met2", "#ba68c8"), ((70, 20), "met3", "#4db6ac"),
          ((71, 20), "met4", "#ffb74d"), ((89, 44), "capm", "#90a4ae")]


# layout, size of the figure (in), title after the size, picture
DRAWINGS = [("frontend", (4.6, 8.0), "mirror row (top),\npnp array, 3x3 core in 16 dummies (bottom)",
             "frontend_layout.png"),
            ("sampler", (8.0, 6.0), "switch cells (left),\n42 MIM units in a ring of 30 dummies (right)",
             "sampler_layout.png")]


def draw(name, size, caption, picture):
    top = gdstk.read_gds(str(ROOT / f"build/gds/{name}.gds")).top_level()[0]
    flat = top.copy("flat").flatten()
    figure, axes = plt.subplots(figsize=size, dpi=90)
    for (layer, datatype), _, colour in LAYERS:
        for polygon in flat.polygons:
            if (polygon.layer, polygon.datatype) == (layer, datatype):
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                       edgecolor="none", alpha=0.55))
    for text in top.labels:
        if text.texttype == 5:
            axes.annotate(text.text, text.origin, fontsize=7, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "grey", "lw": 0.5})
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}, {x1 - x0:.1f} x {y1 - y0:.1f} um: {caption}", fontsize=9)
    drawn = {(polygon.layer, polygon.datatype) for polygon in flat.polygons}
    axes.legend(handles=[Patch(color=c, alpha=0.55, label=n) for key, n, c in LAYERS if key in drawn],
                fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    out = ROOT / "doc/img" / picture
    figure.savefig(out)
    print(f"wrote {out.relative_to(ROOT)}")


def main():
    for drawing in DRAWINGS:
        draw(*drawing)


if __name__ == "__main__":
    main()
