# Array placement and netlist

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tamdac.encoder import TreeEncoder

UNIT = "dac_unit"
DUMMY = "dac_dummy"
UNIT_WIDTH = 21.33
UNIT_HEIGHT = 18.945
SHARED_PORTS = ("phi1", "phi2", "inp", "inn", "vrefp", "vrefn", "topp", "topn", "vdrv", "vss")
GRIDS = {8: (2, 4), 16: (4, 4), 32: (4, 8)}
COLUMNS = ("row", "column", "element", "role", "orient")
ROLES = ("unit", "dummy")
ORIENTATIONS = ("R0", "R180")
TOLERANCE = 1e-9

# Pair of each position in the left half, row 0 first
# Pair j holds elements 2j and 2j+1. Element 2j takes its position in the left half and element
# 2j+1 the position turned by 180 degrees about the array's centre, so every tree group of two or
# more elements is centred exactly. The order of the pairs makes the two halves of every switching
# block as equal as the grid allows in their second moments about the centre (x^2, xy and y^2 in
# um^2), so a quadratic gradient cancels as far as whole cells can. No two pairs of a group of 4
# then share a row or a column.
PAIR_ORDER = {
    8: ((0, 2),
        (3, 1)),
    16: ((0, 4),
         (6, 2),
         (5, 1),
         (3, 7)),
    32: ((0, 4, 8, 10),
         (12, 14, 2, 6),
         (11, 9, 5, 1),
         (7, 3, 15, 13)),
}


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Site:
    row: int
    column: int
    element: int
    role: str = "unit"
    orient: str = "R0"


@dataclass(frozen=True)
class Placement:
    rows: int
    columns: int
    sites: tuple

    @property
    def units(self):
        return [site for site in self.sites if site.role == "unit"]

    @property
    def dummies(self):
        return [site for site in self.sites if site.role == "dummy"]

    @property
    def elements(self):
        return len(self.units)

    @property
    def name(self):
        return f"dac{self.elements}"


@dataclass(frozen=True)
class Centroid:
    first: int
    last: int
    x: float
    y: float

    def off_centre(self, limit=0.0):
        return max(abs(self.x), abs(self.y)) > limit + TOLERANCE


def check_sites(sites, name):
    """The placement of the sites, or an error naming what is wrong with them."""
    if not sites:
        raise PlacementError(f"{name}: no positions")

    # check that the grid is full, each position once
    rows = 1 + max(site.row for site in sites)
    columns = 1 + max(site.column for site in sites)
    taken = {(site.row, site.column) for site in sites}
    if len(taken) != len(sites):
        raise PlacementError(f"{name}: a position is given twice")
    empty = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in taken]
    if empty:
        listed = ", ".join(f"row {row} column {column}" for row, column in empty[:4])
        more = f" and {len(empty) - 4} more" if len(empty) > 4 else ""
        raise PlacementError(f"{name}: the grid of {rows} rows by {columns} columns is not full; "
                             f"nothing at {listed}{more}")

    # check that the units fill the grid inside one ring of dummies
    units = [site for site in sites if site.role == "unit"]
    for site in sites:
        on_ring = site.row in (0, rows - 1) or site.column in (0, columns - 1)
        if on_ring != (site.role == "dummy"):
            raise PlacementError(f"{name}: the units do not fill the grid inside one ring of dummies "
                                 f"(a {site.role} at row {site.row} column {site.column})")

    # check that each column is turned one way
    for column in range(columns):
        turns = {site.orient for site in sites if site.column == column}
        if len(turns) > 1:
            raise PlacementError(f"{name}: column {column} mixes {' and '.join(sorted(turns))}")

    # check that each element is placed once
    count = len(units)
    if count not in GRIDS:
        raise PlacementError(f"{name}: {count} unit positions; an array has {', '.join(map(str, GRIDS))}")
    if (rows - 2, columns - 2) != GRIDS[count]:
        raise PlacementError(f"{name}: {count} units in {rows - 2} rows by {columns - 2} columns; the array has "
                             f"{GRIDS[count][0]} rows by {GRIDS[count][1]} columns, one lane of d for each row")
    elements = [site.element for site in units]
    problems = []
    repeated = sorted({element for element in elements if elements.count(element) > 1})
    if repeated:
        problems.append("element " + ", ".join(map(str, repeated)) + " placed more than once")
    missing = sorted(set(range(count)) - set(elements))
    if missing:
        problems.append("element " + ", ".join(map(str, missing)) + " missing")
    outside = sorted({element for element in elements if element >= count})
    if outside:
        problems.append("element " + ", ".join(map(str, outside)) + f" outside 0 to {count - 1}")
    if problems:
        raise PlacementError(f"{name}: " + "; ".join(problems))

    return Placement(rows, columns, tuple(sorted(sites, key=lambda site: (site.row, site.column))))


def place(elements):
    """Common-centroid placement of an array of 8, 16 or 32 elements inside its ring of dummies.

    The right half of the drawn columns is turned by 180 degrees, so the positive and negative
    capacitors of the array share the centre too.
    """
    if isinstance(elements, bool) or not isinstance(elements, int) or elements not in GRIDS:
        raise PlacementError(f"an array has {', '.join(map(str, GRIDS))} elements, not {elements!r}")
    rows, columns = GRIDS[elements]

    def orient(column):
        return "R0" if column <= columns // 2 else "R180"

    sites = []
    for row, pairs in enumerate(PAIR_ORDER[elements]):
        for column, pair in enumerate(pairs):
            sites.append(Site(row + 1, column + 1, 2 * pair, "unit", orient(column + 1)))
            turned = columns - column
            sites.append(Site(rows - row, turned, 2 * pair + 1, "unit", orient(turned)))

    # add the ring of dummies
    for row in range(rows + 2):
        for column in range(columns + 2):
            if row in (0, rows + 1) or column in (0, columns + 1):
                sites.append(Site(row, column, -1, "dummy", orient(column)))
    return check_sites(sites, f"dac{elements}")


def write_placement(placement, command):
    lines = [
        f"# Generated by `{command}` (make netlist); edit tamdac/placement.py, not this file.",
        f"# {placement.name} placement, {placement.rows} rows by {placement.columns} columns of {UNIT} and "
        f"{DUMMY} ({UNIT_WIDTH} um wide, {UNIT_HEIGHT} um high)",
        "# Rows count up from the bottom edge and columns from the left edge; R180 cells are turned about their centre.",
        " ".join(COLUMNS),
    ]
    for site in placement.sites:
        element = "-" if site.role == "dummy" else str(site.element)
        lines.append(f"{site.row:>3} {site.column:>6} {element:>7} {site.role:<5} {site.orient}")
    return "\n".join(lines) + "\n"


def parse_placement(text, name):
    header = False
    sites = []
    lines_of = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{name}, line {number}"

        # read the column names first
        if not header:
            if tuple(words) != COLUMNS:
                raise PlacementError(f"{where}: expected the column names {' '.join(COLUMNS)!r}, "
                                     f"got {line.strip()!r}")
            header = True
            continue

        # read one position
        if len(words) != len(COLUMNS):
            raise PlacementError(f"{where}: expected {len(COLUMNS)} fields ({' '.join(COLUMNS)}), "
                                 f"got {line.strip()!r}")
        role, orient = words[3], words[4]
        if role not in ROLES:
            raise PlacementError(f"{where}: unknown role {role!r}; the compiler knows {', '.join(ROLES)}")
        if orient not in ORIENTATIONS:
            raise PlacementError(f"{where}: unknown orientation {orient!r}; the compiler knows "
                                 f"{', '.join(ORIENTATIONS)}")
        numbers = COLUMNS[:2] if role == "dummy" else COLUMNS[:3]
        for label, word in zip(numbers, words):
            if not re.fullmatch(r"[0-9]+", word):
                raise PlacementError(f"{where}: {label} {word!r} is not a whole number")
        if role == "dummy" and words[2] != "-":
            raise PlacementError(f"{where}: a dummy has no element, so its element is '-', not {words[2]!r}")
        row, column = int(words[0]), int(words[1])
        element = -1 if role == "dummy" else int(words[2])
        if (row, column) in lines_of:
            raise PlacementError(f"{where}: row {row} column {column} is already placed on line "
                                 f"{lines_of[row, column]}")
        lines_of[row, column] = number
        sites.append(Site(row, column, element, role, orient))

    if not header:
        raise PlacementError(f"{name}: empty, no column names and no positions")
    return check_sites(sites, name)


def read_placement(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlacementError(f"cannot read {path}: {error.strerror}") from None
    return parse_placement(text, str(path))


def netlist(placement, command):
    """SPICE schematic of the array, one dac_unit for each unit position and one dac_dummy for each dummy."""
    selection = [f"d[{element}]" for element in range(placement.elements)]
    lines = [
        f"* {placement.name}",
        f"* Generated by `{command}` (make netlist); edit tamdac/placement.py, not this file.",
        " ".join([".subckt", placement.name, *selection, *SHARED_PORTS]),
    ]
    for site in placement.sites:
        if site.role == "unit":
            lines.append(" ".join([f"xr{site.row}c{site.column}", selection[site.element], *SHARED_PORTS, UNIT]))
        else:
            lines.append(f"xr{site.row}c{site.column} vss {DUMMY}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tree_groups(elements):
    """Element groups of two or more that the tree's blocks drive, the whole array first."""
    encoder = TreeEncoder(elements)
    groups = [range(elements)]
    for block in range(encoder.blocks):
        groups += [half for half in encoder.children(block) if len(half) >= 2]
    return groups


def centroids(placement):
    """Centroid of every tree group from the array's centre, in pitches of the unit cell.

    The horizontal pitch is the cell's width and the vertical pitch its height. Positions are
    whole and half pitches from the centre, so the sums are exact in floating point.
    """
    where = {site.element: site for site in placement.units}
    found = []
    for group in tree_groups(placement.elements):
        x = sum(where[element].column - (placement.columns - 1) / 2 for element in group) / len(group)
        y = sum(where[element].row - (placement.rows - 1) / 2 for element in group) / len(group)
        found.append(Centroid(group[0], group[-1], x, y))
    return found


def check_centroids(placement, limit=0.0):
    """Raise an error that lists every tree group whose centroid is further than limit pitches off centre."""
    off = [centroid for centroid in centroids(placement) if centroid.off_centre(limit)]
    if off:
        listed = "; ".join(f"elements {item.first} to {item.last} at x {item.x:+.3f}, y {item.y:+.3f}"
                           for item in off)
        raise PlacementError(f"{placement.name}: {len(off)} tree groups off centre ({listed})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.placement",
                                     description="Placement and netlist of the DAC arrays")
    commands = parser.add_subparsers(dest="command", required=True)
    placer = commands.add_parser("place", help="write the common-centroid placement of an array")
    placer.add_argument("elements", type=int, choices=sorted(GRIDS))
    netlister = commands.add_parser("netlist", help="write the SPICE schematic of a placement")
    netlister.add_argument("placement")
    checker = commands.add_parser("centroids", help="print the centroid of every tree group of a placement")
    checker.add_argument("placement")
    arguments = parser.parse_args(argv)

    # build the whole text before writing, so an error leaves no partial output
    try:
        if arguments.command == "place":
            command = f"python -m tamdac.placement place {arguments.elements}"
            sys.stdout.write(write_placement(place(arguments.elements), command))
        elif arguments.command == "netlist":
            command = f"python -m tamdac.placement netlist {arguments.placement}"
            sys.stdout.write(netlist(read_placement(arguments.placement), command))
        else:
            placement = read_placement(arguments.placement)
            for item in centroids(placement):
                print(f"elements {item.first:>2} to {item.last:>2}: x {item.x:+.3f}, y {item.y:+.3f} pitches")
            check_centroids(placement)
    except PlacementError as error:
        print(f"tamdac.placement {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
