# Layout check of the DAC arrays

import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

UNIT = "dac_unit"
DUMMY = "dac_dummy"
PR_BOUNDARY = (189, 4)
ACTIV = (1, 0)
METAL1 = (8, 0)
PSD = (14, 0)
DBU = 0.001
GRIDS = {"dac8": (2, 4), "dac16": (4, 4), "dac32": (4, 8)}
PREFIX = "layout-check"


class UnreadableLayout(Exception):
    pass


@dataclass
class Result:
    name: str
    problems: list = field(default_factory=list)
    units: int = 0
    dummies: int = 0


def read(path):
    """Layout of one GDS file, or UnreadableLayout if it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise UnreadableLayout(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UnreadableLayout(f"cannot read {path}: {error}") from None
    return layout


def microns(layout, value):
    return f"{value * layout.dbu:.3f}"


def corner_of(layout, box):
    return f"({microns(layout, box.left)}, {microns(layout, box.bottom)}) um"


def outline(layout, cell, problems):
    """The cell's prBoundary box, or None after reporting why there is none."""
    layer = layout.find_layer(*PR_BOUNDARY)
    shapes = [] if layer is None else list(cell.shapes(layer).each())
    boxes = [shape.bbox() for shape in shapes if shape.is_box() or (shape.is_polygon() and shape.polygon.is_box())]
    if len(shapes) != 1 or len(boxes) != 1:
        problems.append(f"{cell.name} has {len(shapes)} prBoundary shapes, expected one box")
        return None
    if cell.bbox() != boxes[0]:
        problems.append(f"{cell.name} reaches beyond its prBoundary box")
    return boxes[0]


def region_of(layout, cell, layer):
    """Shapes on one layer drawn in the cell itself, not in its sub-cells."""
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def inspect(layout, name):
    """Problems and counts of one array whose top cell should be called name."""
    result = Result(name)
    problems = result.problems

    # Find the top cell
    if abs(layout.dbu - DBU) > 1e-12:
        problems.append(f"database unit is {layout.dbu:g} um, expected {DBU:g} um")
    tops = [cell.name for cell in layout.top_cells()]
    top = layout.cell(name)
    if top is None or name not in tops:
        problems.append(f"no top cell named {name} (top cells: {', '.join(tops) or 'none'})")
        return result
    if len(tops) > 1:
        problems.append(f"{len(tops)} top cells ({', '.join(tops)}), expected {name} alone")
    grid = GRIDS.get(name)
    if grid is None:
        problems.append(f"no grid is known for {name}, expected one of {', '.join(GRIDS)}")

    # Collect the unit and dummy instances
    units, dummies = [], []
    for instance in top.each_inst():
        cell_name = instance.cell.name
        if cell_name not in (UNIT, DUMMY):
            continue
        if instance.is_regular_array():
            problems.append(f"{cell_name} at {corner_of(layout, instance.bbox())} is an array instance, "
                            "expected single instances")
            continue
        (units if cell_name == UNIT else dummies).append(instance)
    result.units = len(units)
    if not units:
        problems.append(f"no {UNIT} instance in {name}")
        return result

    # Check the guard ring around everything placed
    check_ring(layout, top, [instance.bbox() for instance in units + dummies], problems)

    # Take the pitch from the unit's outline
    unit_box = outline(layout, units[0].cell, problems)
    dummy_box = outline(layout, dummies[0].cell, problems) if dummies else None
    if unit_box is None:
        return result
    pitch = (unit_box.width(), unit_box.height())
    unit_boxes = [unit_box.transformed(instance.cplx_trans) for instance in units]
    dummy_boxes = [(dummy_box or instance.cell.bbox()).transformed(instance.cplx_trans) for instance in dummies]

    # Check the active grid and its dummies
    active = place_units(layout, unit_boxes, pitch, grid, problems)
    if active is None:
        return result
    result.dummies = check_dummies(layout, dummy_boxes, pitch, active, problems)
    return result


def grid_box(origin, pitch, row, column):
    left, bottom = origin
    width, height = pitch
    return db.Box(left + column * width, bottom + row * height, left + (column + 1) * width, bottom + (row + 1) * height)


def nearest(origin, pitch, box):
    """Row and column of the grid box nearest to box."""
    return round((box.bottom - origin[1]) / pitch[1]), round((box.left - origin[0]) / pitch[0])


def misplaced(layout, cell_name, box, expected, row, column):
    """Line for an instance that is not exactly on its grid box."""
    if (box.width(), box.height()) == (expected.width(), expected.height()):
        return (f"{cell_name} at row {row} column {column} is off its grid box by "
                f"({microns(layout, box.left - expected.left)}, {microns(layout, box.bottom - expected.bottom)}) um")
    return (f"{cell_name} near row {row} column {column} is {microns(layout, box.width())} x "
            f"{microns(layout, box.height())} um, not its grid box")


def place_units(layout, boxes, pitch, grid, problems):
    """Origin, rows and columns of the active grid, or None if no unit fits the pitch."""
    width, height = pitch

    # Anchor the grid on the most common offset
    # A single shifted unit must not move the whole grid, so the origin comes from the units that
    # agree with the majority, and every other unit is reported on its own.
    offsets = Counter((box.left % width, box.bottom % height) for box in boxes if (box.width(), box.height()) == pitch)
    if not offsets:
        problems.append(f"no {UNIT} instance is {microns(layout, width)} x {microns(layout, height)} um, "
                        "the size of its prBoundary")
        return None
    offset = offsets.most_common(1)[0][0]
    aligned = [box for box in boxes if (box.width(), box.height()) == pitch
               and (box.left % width, box.bottom % height) == offset]
    origin = (min(box.left for box in aligned), min(box.bottom for box in aligned))

    # Index the units by row and column
    filled, claimed = set(), set()
    for box in boxes:
        row, column = nearest(origin, pitch, box)
        expected = grid_box(origin, pitch, row, column)
        if box != expected:
            problems.append(misplaced(layout, UNIT, box, expected, row, column))
            claimed.add((row, column))
            continue
        if (row, column) in filled:
            problems.append(f"two {UNIT} instances at row {row} column {column}")
        filled.add((row, column))
    rows = 1 + max(row for row, _ in filled)
    columns = 1 + max(column for _, column in filled)

    # Require a full rectangle of the expected shape
    for row in range(rows):
        for column in range(columns):
            if (row, column) not in filled | claimed:
                problems.append(f"active grid {rows} x {columns} has no {UNIT} at row {row} column {column}")
    if grid is not None and (rows, columns) != grid:
        problems.append(f"active grid is {rows} x {columns}, expected {grid[0]} x {grid[1]}")
    return origin, rows, columns


def check_dummies(layout, boxes, pitch, active, problems):
    """Number of edge positions that hold their dummy; reports every one that does not."""
    origin, rows, columns = active

    # Match each dummy with its nearest grid box
    held, shifted = set(), set()
    for box in boxes:
        row, column = nearest(origin, pitch, box)
        expected = grid_box(origin, pitch, row, column)
        if box != expected:
            problems.append(misplaced(layout, DUMMY, box, expected, row, column))
            shifted.add((row, column))
        elif 0 <= row < rows and 0 <= column < columns:
            problems.append(f"{DUMMY} sits on the active position row {row} column {column}")
        elif (row, column) in held:
            problems.append(f"two {DUMMY} instances at row {row} column {column}")
        else:
            held.add((row, column))

    # Require a dummy on every edge position
    count = 0
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            if 0 <= row < rows and 0 <= column < columns or (row, column) in shifted:
                continue
            if (row, column) in held:
                count += 1
                continue
            vertical = "bottom" if row < 0 else "top" if row == rows else ""
            horizontal = "left" if column < 0 else "right" if column == columns else ""
            if vertical and horizontal:
                where = f"at the {vertical}-{horizontal} corner"
            else:
                where = f"on the {vertical or horizontal} side"
            problems.append(f"no {DUMMY} {where}, row {row} column {column}")
    return count


def check_ring(layout, top, instance_boxes, problems):
    """Report a guard ring that is missing, open or not under Metal1."""
    # Merge the ring without joining shapes that only meet at a corner
    # Two strips that touch at one point leave the ring open, but a plain merge makes one polygon
    # of them with a hole, which would pass as closed.
    ring = (region_of(layout, top, ACTIV) & region_of(layout, top, PSD)).merged(True, 0)
    if ring.is_empty():
        problems.append("no guard ring: the top cell has no Activ AND pSD")
        return

    # Look for a hole around every instance
    envelope = db.Region()
    for box in instance_boxes:
        envelope.insert(box)
    closed = False
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            closed = closed or (envelope - inside).is_empty()
    if not closed:
        problems.extend(ring_openings(layout, ring, envelope.bbox())
                        or [f"guard ring is open or does not hold every {UNIT} and {DUMMY} instance"])

    # Require Metal1 over the whole ring
    bare = ring - region_of(layout, top, METAL1)
    if not bare.is_empty():
        area = bare.area() * layout.dbu ** 2
        problems.append(f"guard ring is not tied: {area:.3f} um2 of it has no Metal1, "
                        f"within {bare.bbox().to_dtype(layout.dbu)} um")


def ring_openings(layout, ring, inner):
    """Lines that say where an open ring is broken, empty if no break is found."""
    outer = ring.bbox()
    if not (outer.left < inner.left and outer.bottom < inner.bottom
            and outer.right > inner.right and outer.top > inner.top):
        return [f"guard ring does not surround the array: ring spans {outer.to_dtype(layout.dbu)} um, "
                f"instances {inner.to_dtype(layout.dbu)} um"]
    openings = []

    # Find gaps along each side
    # Each side is the strip between the instances and the ring's outer edge; a gap is a stretch
    # of that side that no ring polygon crosses.
    sides = (
        ("left", db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        ("right", db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
        ("bottom", db.Box(inner.left, outer.bottom, inner.right, inner.bottom), "x"),
        ("top", db.Box(inner.left, inner.top, inner.right, outer.top), "x"),
    )
    for side, strip, axis in sides:
        spans = sorted((p.bbox().bottom, p.bbox().top) if axis == "y" else (p.bbox().left, p.bbox().right)
                       for p in (ring & db.Region(strip)).each())
        reach = strip.bottom if axis == "y" else strip.left
        end = strip.top if axis == "y" else strip.right
        for start, stop in spans + [(end, end)]:
            if start > reach:
                openings.append(f"guard ring is open: gap in the {side} side from {axis} = "
                                f"{microns(layout, reach)} to {microns(layout, start)} um")
            reach = max(reach, stop)

    # Require each corner to join its two sides
    corners = (
        ("bottom-left", db.Box(outer.left, outer.bottom, inner.left, inner.bottom)),
        ("bottom-right", db.Box(inner.right, outer.bottom, outer.right, inner.bottom)),
        ("top-left", db.Box(outer.left, inner.top, inner.left, outer.top)),
        ("top-right", db.Box(inner.right, inner.top, outer.right, outer.top)),
    )
    # Shrink the ring by one database unit so that strips meeting at a point fall apart; a boolean
    # on the ring would merge them again.
    shrunk = ring.sized(-1)
    for corner, square in corners:
        vertical, horizontal = corner.split("-")
        joined = False
        for polygon in (shrunk & db.Region(square)).each():
            box = polygon.bbox()
            joins_upright = box.top == square.top if vertical == "bottom" else box.bottom == square.bottom
            joins_level = box.right == square.right if horizontal == "left" else box.left == square.left
            joined = joined or (joins_upright and joins_level)
        if not joined:
            openings.append(f"guard ring is open at the {corner} corner")
    return openings


def check(path):
    """Problems of one array file; an empty list means it passed."""
    try:
        layout = read(path)
    except UnreadableLayout as error:
        return [str(error)]
    return inspect(layout, Path(path).stem).problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.layout.check",
                                     description="Layout check of the DAC arrays")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    status = 0
    for path in map(Path, arguments.files):
        name = path.stem
        try:
            layout = read(path)
        except UnreadableLayout as error:
            print(f"{PREFIX}: {name}: {error}", file=sys.stderr)
            status = 2
            continue
        result = inspect(layout, name)
        for problem in result.problems:
            print(f"{PREFIX}: {name}: {problem}", file=sys.stderr)
        if result.problems:
            status = max(status, 1)
        else:
            print(f"{PREFIX}: {name}: {result.units} units, {result.dummies} dummies around them, guard ring closed")
    return status


if __name__ == "__main__":
    sys.exit(main())
