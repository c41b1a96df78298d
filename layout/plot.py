import io
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
PICTURE = ROOT / "doc" / "layout.png"
CELLS = ["rf_input", "rf_gm", "lo_quad", "lo_iq"]
PANELS = [("rf_input", None), ("rf_gm", None), ("lo_quad", None), ("lo_iq", None)]

# LAYERS
# drawing order, bottom first: (layer, datatype), name, colour, opacity
STYLE = [
    ((64, 18), "deep n-well", "#c8b400", 0.15),
    ((64, 20), "n-well", "#e0d060", 0.35),
    ((65, 20), "diffusion", "#2ca02c", 0.6),
    ((65, 44), "tap", "#7fbf7f", 0.6),
    ((66, 20), "poly", "#d62728", 0.6),
    ((66, 13), "poly resistor", "#8c1a1a", 0.8),
    ((67, 20), "li", "#9467bd", 0.35),
    ((68, 20), "metal 1", "#1f77b4", 0.35),
    ((69, 20), "metal 2", "#ff7f0e", 0.35),
    ((70, 20), "metal 3", "#17becf", 0.3),
    ((89, 44), "MIM", "#e377c2", 0.5),
    ((71, 20), "metal 4", "#7f7f7f", 0.3),
]


def draw(axes, cell, window=None):
    groups = {}
    for polygon in cell.get_polygons():
        groups.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    for key, name, colour, alpha in STYLE:
        if key in groups:
            axes.add_collection(PolyCollection(groups[key], facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    x0, y0, x1, y1 = window or (x0 - 2, y0 - 2, x1 + 2, y1 + 2)

    # labels that would overprint one another move right
    placed = []
    for label in sorted(cell.get_labels(), key=lambda label: label.origin[1]):
        x, y = label.origin
        if label.texttype != 5 or not (x0 < x < x1 and y0 < y < y1):
            continue
        while any(abs(x - px) < 0.08 * (x1 - x0) and abs(y - py) < 0.03 * (y1 - y0) for px, py in placed):
            x += 0.08 * (x1 - x0)
        placed.append((x, y))
        axes.annotate(label.text, (x, y), fontsize=7, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.tick_params(labelsize=7)


def main():
    cells = {}
    for name in CELLS:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        try:
            library = gdstk.read_gds(path)
        except (OSError, RuntimeError) as error:
            sys.exit(f"plot: {path.relative_to(ROOT)}: {error}")
        top = library.top_level()
        if len(top) != 1:
            sys.exit(f"plot: {path.relative_to(ROOT)} has {len(top)} top cells")
        cells[name] = top[0]

    figure, panels = plt.subplots(1, 4, figsize=(20, 6.5), dpi=110, width_ratios=[1.3, 1.0, 0.7, 1.5])
    for axes, (name, window) in zip(panels, PANELS):
        cell = cells[name]
        draw(axes, cell, window)
        (x0, y0), (x1, y1) = cell.bounding_box()
        title = f"{name}, {x1 - x0:.1f} x {y1 - y0:.1f} um" if window is None else f"{name}, RF pair and loads"
        axes.set_title(title, fontsize=9)
    panels[0].set_ylabel("y (um)", fontsize=8)
    handles, names = panels[0].get_legend_handles_labels()
    figure.legend(handles, names, loc="lower center", ncol=len(names), fontsize=7, frameon=False)
    figure.text(0.99, 0.005, "layout/plot.py", fontsize=6, ha="right", color="grey")
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    # a palette image keeps the file small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(PICTURE, optimize=True)
    print(f"plot: {PICTURE.relative_to(ROOT)}")

if __name__ == "__main__":
    main()
