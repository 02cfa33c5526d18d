# Floor plan picture

import argparse
import sys
from pathlib import Path

import klayout.db as db

from tamdac.layout.elements import ElementError, unit_elements

# Layers drawn, bottom first: name, GDS layer, colour, fill
LAYERS = (
    ("guard ring", (1, 0), "#2e7d32", 0.9),
    ("Metal4 lanes and stripes", (50, 0), "#1565c0", 0.35),
    ("Metal5 buses", (67, 0), "#6a1b9a", 0.35),
    ("MIM", (36, 0), "#ef6c00", 0.25),
    ("TopMetal1", (126, 0), "#c62828", 0.25),
    ("TopMetal2 straps", (134, 0), "#424242", 0.3),
)


class FloorplanError(Exception):
    pass


def read(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"cannot read {path}: {error}") from None
    top = layout.cell(name)
    if top is None:
        raise FloorplanError(f"{path} has no cell {name}")
    return layout, top


def draw(path, name, out, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon, Rectangle

    layout, top = read(path, name)
    figure, axes = plt.subplots(figsize=(11, 7.5))

    # shapes of each layer, flattened, with the guard ring from the top cell alone
    for label, (layer, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        if label == "guard ring":
            region = db.Region(top.shapes(index))
        elif label in ("Metal4 lanes and stripes", "Metal5 buses"):
            region = db.Region(top.shapes(index))
        else:
            region = db.Region(top.begin_shapes_rec(index))
        for polygon in region.merged().each():
            points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))

    # cell outlines with the element of each unit
    units = dummies = 0
    for instance in top.each_inst():
        child = instance.cell
        box = instance.dbbox()
        if child.name not in ("dac_unit", "dac_dummy"):
            continue
        dummy = child.name == "dac_dummy"
        dummies += dummy
        units += not dummy
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                                 edgecolor="#9e9e9e" if dummy else "black", linewidth=0.8))
        turned = instance.dcplx_trans.angle == 180
        text = "dummy" if dummy else ""
        axes.text(box.center().x, box.bottom + 0.12 * box.height(), text + (" (R180)" if turned else ""),
                  ha="center", va="center", fontsize=6, color="#616161")

    # element numbers of the units, found from the wiring of each d[k]
    for element in unit_elements(layout, name).values():
        axes.text(element.x, element.y, str(element.element), ha="center", va="center", fontsize=9,
                  fontweight="bold", color="#0d47a1")

    bbox = top.dbbox()
    axes.set_xlim(bbox.left - 5, bbox.right + 5)
    axes.set_ylim(bbox.bottom - 5, bbox.top + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}: {units} units, {dummies} dummies, {bbox.width():.2f} um x {bbox.height():.2f} um "
                   f"({bbox.width() * bbox.height():.0f} um2)", fontsize=10)
    axes.legend(handles=[Patch(facecolor=colour, alpha=min(1, alpha * 2), label=label)
                         for label, _, colour, alpha in LAYERS], loc="upper left", bbox_to_anchor=(1.01, 1),
                fontsize=8)
    figure.text(0.01, 0.01, f"Made by `{command}` from {path}", fontsize=7, color="#616161")
    figure.tight_layout()
    figure.savefig(out, dpi=130)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.layout.floorplan",
                                     description="Draw the floor plan of an array from its GDS")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--command", default="make floorplan", help="command named on the picture")
    arguments = parser.parse_args(argv)
    name = Path(arguments.gds).stem
    try:
        draw(arguments.gds, name, arguments.out, arguments.command)
    except (FloorplanError, ElementError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2
    print(f"floorplan: {name} drawn to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
