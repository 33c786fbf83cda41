"""Picture of the drawn bank from its GDS.

Run: python3 layout/plot_bank.py build/bank/bank.gds doc/plots/bank_layout.png
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn from the bottom up
LAYERS = [
    ("NWell", (31, 0), "#d8d8a8", 0.6),
    ("Activ", (1, 0), "#2e8b2e", 0.9),
    ("GatPoly", (5, 0), "#c83232", 0.9),
    ("PolyRes", (128, 0), "#802020", 0.9),
    ("Metal1", (8, 0), "#3060c0", 0.5),
    ("Metal2", (10, 0), "#a040c0", 0.45),
    ("Metal3", (30, 0), "#20a0a0", 0.45),
    ("Metal4", (50, 0), "#e08020", 0.45),
    ("Metal5", (67, 0), "#909090", 0.35),
    ("MIM", (36, 0), "#604020", 0.5),
    ("TopMetal1", (126, 0), "#e0c020", 0.3),
]

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
figure, axes = pyplot.subplots(figsize=(9, 8.5), dpi=100)
handles = []
for name, (number, datatype), colour, alpha in LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    polygons = [[(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
                for polygon in region.each()]
    axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
    handles.append(matplotlib.patches.Patch(color=colour, alpha=alpha, label=name))

box = top.dbbox()
axes.set_xlim(box.left - 2, box.right + 2)
axes.set_ylim(box.bottom - 2, box.top + 2)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"bank, {box.width():.1f} um x {box.height():.1f} um")
axes.legend(handles=handles, loc="upper right", fontsize=7, framealpha=0.9)
figure.tight_layout()
figure.savefig(sys.argv[2])
