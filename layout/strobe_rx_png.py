"""Small picture of the strobe_rx layout for the documentation."""

import argparse
import pathlib

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# drawn bottom to top: (GDS layer, colour, opacity, legend)
STYLE = [
    ((31, 0), "#c8e6c9", 0.6, "NWell"),
    ((1, 0), "#2e7d32", 0.7, "Activ"),
    ((128, 0), "#8d6e63", 0.8, "rppd"),
    ((5, 0), "#d32f2f", 0.8, "GatPoly"),
    ((8, 0), "#1565c0", 0.35, "Metal1"),
    ((10, 0), "#7b1fa2", 0.45, "Metal2"),
    ((30, 0), "#ef6c00", 0.6, "Metal3"),
    ((67, 0), "#9e9e9e", 0.25, "Metal5"),
    ((36, 0), "#fbc02d", 0.45, "MIM"),
]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.resolved_holes().each_point_hull()]
            for polygon in region.each()]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=ROOT / "build" / "gds" / "strobe_rx.gds", type=pathlib.Path)
    parser.add_argument("--cell", default="strobe_rx")
    parser.add_argument("--out", default=ROOT / "doc" / "strobe_rx_layout.png", type=pathlib.Path)
    arguments = parser.parse_args()

    if not arguments.gds.exists():
        raise SystemExit(f"{arguments.gds} is missing: run the layout script first")
    layout = db.Layout()
    layout.read(str(arguments.gds))
    cell = layout.cell(arguments.cell)
    if cell is None:
        raise SystemExit(f"{arguments.gds} holds no cell {arguments.cell}")

    box = cell.dbbox()
    figure, axes = plt.subplots(figsize=(6.0, 6.0 * box.height() / box.width()), dpi=110)
    for layer, colour, alpha, name in STYLE:
        shapes = polygons(layout, cell, layer)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"{arguments.cell}, {box.width():.0f} x {box.height():.0f} um", fontsize=9)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, bbox_inches="tight")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
