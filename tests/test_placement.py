# Array placement, placement files and netlists

import functools
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tamdac.placement import (
    DUMMY, GRIDS, SHARED_PORTS, UNIT, UNIT_HEIGHT, UNIT_WIDTH, Centroid, PlacementError, centroids,
    check_centroids, netlist, parse_placement, place, read_placement, write_placement,
)
from tamdac.encoder import TreeEncoder

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = tuple(GRIDS)
MIRRORED = CASES / "placement_mirrored_pair.txt"


def generated_text(elements):
    return write_placement(place(elements), f"python -m tamdac.placement place {elements}")


def positions(placement):
    return {site.element: (site.row, site.column) for site in placement.units}


def centre(placement):
    """Row and column of the array's centre; the ring of dummies is symmetric about it."""
    return (placement.rows - 1) / 2, (placement.columns - 1) / 2


def offsets(placement):
    """x and y of every element's unit from the array's centre, in pitches."""
    middle_row, middle_column = centre(placement)
    return {site.element: (site.column - middle_column, site.row - middle_row) for site in placement.units}


def is_unit_line(line, element=None):
    words = line.split()
    return len(words) > 3 and words[3] == "unit" and (element is None or words[2] == str(element))


def swapped(placement, first, second):
    """The placement with two elements exchanged."""
    text = write_placement(placement, "test")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if is_unit_line(line) and int(words[2]) in (first, second):
            words[2] = str(second if int(words[2]) == first else first)
            line = " ".join(words)
        lines.append(line)
    return parse_placement("\n".join(lines), "swapped")


# Centroids

@pytest.mark.parametrize("elements", SIZES)
def test_every_tree_group_is_centred(elements):
    placement = place(elements)
    found = centroids(placement)
    sizes = sorted({item.last - item.first + 1 for item in found})
    print(f"dac{elements}: {len(found)} tree groups of {sizes} elements")
    assert len(found) == elements - 1
    assert sizes == [1 << layer for layer in range(1, elements.bit_length())]
    for item in found:
        print(f"  elements {item.first} to {item.last}: x {item.x:+.3f}, y {item.y:+.3f} pitches")
        assert abs(item.x) <= 0.5 and abs(item.y) <= 0.5
        assert item.x == 0 and item.y == 0, "the centroid is not exactly at the centre"
    check_centroids(placement)


@pytest.mark.parametrize("elements", SIZES)
def test_pairs_are_turned_about_the_centre(elements):
    where = offsets(place(elements))
    for pair in range(elements // 2):
        (x, y), (other_x, other_y) = where[2 * pair], where[2 * pair + 1]
        assert x < 0, f"element {2 * pair} is not in the left half"
        assert (other_x, other_y) == (-x, -y), f"element {2 * pair + 1} is not turned about the centre"
    print(f"dac{elements}: {elements // 2} pairs, each even element in the left half "
          "and its partner turned by 180 degrees")


@pytest.mark.parametrize("elements", SIZES)
def test_units_fill_the_inside_of_a_ring_of_dummies(elements):
    placement = place(elements)
    rows, columns = GRIDS[elements]
    print(f"dac{elements}: {rows} by {columns} units inside a ring of dummies, "
          f"{placement.rows} by {placement.columns} cells drawn")
    assert (placement.rows, placement.columns) == (rows + 2, columns + 2)
    assert len(placement.sites) == (rows + 2) * (columns + 2)

    # check the units fill rows 1 to R and columns 1 to C, the dummies every other position
    inside = {(row, column) for row in range(1, rows + 1) for column in range(1, columns + 1)}
    assert {(site.row, site.column) for site in placement.units} == inside
    ring = {(site.row, site.column) for site in placement.dummies}
    assert len(ring) == len(placement.dummies) == 2 * (rows + columns) + 4
    assert ring.isdisjoint(inside)
    assert all(site.element == -1 for site in placement.dummies)

    # check the dummies leave the centre of the units where it was
    middle = centre(placement)
    for group in (placement.units, placement.sites):
        assert sum(site.row for site in group) / len(group) == middle[0]
        assert sum(site.column for site in group) / len(group) == middle[1]


@pytest.mark.parametrize("elements", SIZES)
def test_right_half_of_the_columns_is_turned(elements):
    placement = place(elements)
    half = GRIDS[elements][1] // 2
    orient = {(site.row, site.column): site.orient for site in placement.sites}

    # check R0 up to column C/2, the left dummy column included, and R180 beyond
    for site in placement.sites:
        assert site.orient == ("R0" if site.column <= half else "R180"), site

    # check every cell's turned partner has the other orientation
    for (row, column), value in orient.items():
        partner = orient[placement.rows - 1 - row, placement.columns - 1 - column]
        assert {value, partner} == {"R0", "R180"}, f"row {row} column {column}"
    turned = [site for site in placement.units if site.orient == "R180"]
    assert len(turned) == elements // 2
    print(f"dac{elements}: columns 0 to {half} in R0, {half + 1} to {placement.columns - 1} in R180, "
          f"{len(turned)} of {elements} units turned")


def test_centroids_follow_the_encoder_halves():
    # the groups are the outputs of the encoder's blocks, not a numbering of their own
    encoder = TreeEncoder(32)
    groups = {(item.first, item.last) for item in centroids(place(32))}
    for block in range(encoder.blocks):
        for half in encoder.children(block):
            if len(half) >= 2:
                assert (half[0], half[-1]) in groups
    print(f"every half of the {encoder.blocks} blocks with two or more elements is checked")


def test_mirrored_pair_is_off_centre():
    bad = read_placement(MIRRORED)
    good = place(32)

    # the case differs from the product only in elements 1 and 14
    print(f"case {MIRRORED.name}: elements 1 and 14 swapped against the generated dac32")
    assert bad.sites != good.sites
    assert swapped(good, 1, 14).sites == bad.sites

    off = {(item.first, item.last): (item.x, item.y) for item in centroids(bad) if item.off_centre()}
    for group, offset in off.items():
        print(f"  elements {group[0]} to {group[1]} off by {offset} pitches")
    assert off == {(0, 1): (-3.5, 0.0), (14, 15): (3.5, 0.0), (0, 3): (-1.75, 0.0), (12, 15): (1.75, 0.0),
                   (0, 7): (-0.875, 0.0), (8, 15): (0.875, 0.0)}
    with pytest.raises(PlacementError, match="6 tree groups off centre"):
        check_centroids(bad)


def test_mirrored_pair_differs_from_the_committed_file_in_two_lines():
    def position_lines(path):
        return [line for line in path.read_text().splitlines() if line and not line.startswith("#")]

    case, committed = position_lines(MIRRORED), position_lines(ROOT / "cells" / "dac32.placement")
    assert len(case) == len(committed)
    changed = [(line, other) for line, other in zip(committed, case) if line != other]
    print(f"{MIRRORED.name}: {len(changed)} of {len(case)} lines differ from cells/dac32.placement")
    for line, other in changed:
        print(f"  {line.strip()!r} -> {other.strip()!r}")

    # check only the element field of the units of elements 1 and 14 changes
    assert len(changed) == 2
    swaps = set()
    for line, other in changed:
        words, other_words = line.split(), other.split()
        assert words[:2] + words[3:] == other_words[:2] + other_words[3:]
        assert len(line) == len(other), "the edited line lost its alignment"
        swaps.add((words[2], other_words[2]))
    assert swaps == {("1", "14"), ("14", "1")}


def test_one_column_slip_is_refused():
    # The smallest slip, one element moved by one column, puts its pair half a pitch off centre.
    good = place(32)
    where = positions(good)
    row, column = where[1]
    neighbour = next(site.element for site in good.units if (site.row, site.column) == (row, column - 1))
    slipped = swapped(good, 1, neighbour)
    worst = max(max(abs(item.x), abs(item.y)) for item in centroids(slipped))
    print(f"element 1 swapped with its neighbour {neighbour}: worst group {worst} pitches off centre")
    assert worst == 0.5
    with pytest.raises(PlacementError, match="off centre"):
        check_centroids(slipped)

    # a limit of half a pitch passes it, and one just below refuses it
    check_centroids(slipped, limit=0.5)
    with pytest.raises(PlacementError):
        check_centroids(slipped, limit=0.49)


@pytest.mark.parametrize("x, y", [(0.6, 0.0), (0.0, 0.6), (0.4, 0.6), (0.6, 0.4), (-0.6, 0.1), (0.1, -0.6)])
def test_either_axis_puts_a_group_off_centre(x, y):
    print(f"x {x}, y {y} against a limit of 0.5 pitch")
    assert Centroid(0, 1, x, y).off_centre(0.5)
    assert not Centroid(0, 1, x / 2, y / 2).off_centre(0.5)


# Spread of the groups

def moments(x, y):
    """x^2, xy and y^2 of a position x and y pitches from the array's centre, in um^2."""
    x, y = x * UNIT_WIDTH, y * UNIT_HEIGHT
    return (x * x, x * y, y * y)


def imbalance(placement):
    """Sum over the blocks of the squared difference of second moments between their two halves."""
    where = offsets(placement)
    encoder = TreeEncoder(placement.elements)
    total = 0.0
    for block in range(encoder.blocks):
        halves = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
        for half, elements in zip(halves, encoder.children(block)):
            for element in elements:
                for index, value in enumerate(moments(*where[element])):
                    half[index] += value
        total += sum((a - b) ** 2 for a, b in zip(*halves))
    return total


def least_imbalance(elements):
    """Smallest imbalance of any order of the pairs over the left half of the units, by exhaustive search."""
    # A pair adds twice the moments of its left position, because the turned position has the same ones.
    rows, columns = GRIDS[elements]
    cells = [(column - (columns - 1) / 2, row - (rows - 1) / 2)
             for row in range(rows) for column in range(columns // 2)]
    weights = [tuple(2 * value for value in moments(x, y)) for x, y in cells]

    @functools.cache
    def sums(mask):
        chosen = [weights[index] for index in range(len(cells)) if mask >> index & 1]
        return tuple(sum(values) for values in zip(*chosen))

    @functools.cache
    def best(mask):
        members = [index for index in range(len(cells)) if mask >> index & 1]
        if len(members) == 1:
            return 0.0
        result = float("inf")
        for partners in itertools.combinations(members[1:], len(members) // 2 - 1):
            upper = functools.reduce(lambda bits, index: bits | 1 << index, partners, 1 << members[0])
            lower = mask & ~upper
            difference = sum((a - b) ** 2 for a, b in zip(sums(upper), sums(lower)))
            result = min(result, difference + best(upper) + best(lower))
        return result

    return best((1 << len(cells)) - 1)


@pytest.mark.parametrize("elements", SIZES)
def test_pair_order_balances_second_moments(elements):
    placement = place(elements)
    found = imbalance(placement)
    least = least_imbalance(elements)
    print(f"dac{elements}: second-moment imbalance {found:.6g} um^4, least over every pair order {least:.6g} um^4")
    assert found == pytest.approx(least, rel=1e-12)


def test_pair_order_check_sees_a_worse_order():
    # exchanging two pairs of different groups of 8 must cost more
    good = place(32)
    worse = swapped(swapped(good, 0, 8), 1, 9)
    check_centroids(worse)
    print(f"pairs 0 and 4 exchanged: {imbalance(worse):.6g} against {imbalance(good):.6g} um^4")
    assert imbalance(worse) > imbalance(good) * (1 + 1e-9)


@pytest.mark.parametrize("elements", SIZES)
def test_pairs_of_a_group_of_four_share_no_row_or_column(elements):
    where = positions(place(elements))
    for first in range(0, elements, 4):
        (row, column), (other_row, other_column) = where[first], where[first + 2]
        print(f"elements {first} to {first + 3}: left-half positions {where[first]} and {where[first + 2]}")
        assert row != other_row and column != other_column


# Placement files

@pytest.mark.parametrize("elements", SIZES)
def test_placement_file_round_trip(elements):
    placement = place(elements)
    text = generated_text(elements)
    print(f"dac{elements}: {len(text.splitlines())} lines read back")
    assert parse_placement(text, f"dac{elements}") == placement


def edited(change):
    """The generated dac32 placement text with one edit."""
    lines = generated_text(32).splitlines()
    return "\n".join(change(lines)) + "\n"


def set_word(lines, element, index, value):
    """Set one field of the line that holds an element."""
    result = []
    for line in lines:
        if is_unit_line(line, element):
            words = line.split()
            words[index] = value
            line = " ".join(words)
        result.append(line)
    return result


def set_cell(lines, row, column, index, value):
    """Set one field of the line of a position, unit or dummy."""
    result = []
    for line in lines:
        words = line.split()
        if words[:2] == [str(row), str(column)]:
            words[index] = value
            line = " ".join(words)
        result.append(line)
    return result


def exchange(lines, element, row, column):
    """Exchange the positions of an element's unit and the cell at row, column."""
    unit = next(index for index, line in enumerate(lines) if is_unit_line(line, element))
    other = next(index for index, line in enumerate(lines) if line.split()[:2] == [str(row), str(column)])
    first, second = lines[unit].split(), lines[other].split()
    first[:2], second[:2] = second[:2], first[:2]
    result = list(lines)
    result[unit], result[other] = " ".join(first), " ".join(second)
    return result


def without_row(lines, row):
    return [line for line in lines if line.split()[:1] != [str(row)]]


def with_second_ring(lines):
    """The placement moved up and right by one cell inside one more ring of dummies."""
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].isdigit():
            words[:2] = [str(int(words[0]) + 1), str(int(words[1]) + 1)]
            line = " ".join(words)
        result.append(line)
    rows, columns = 6 + 2, 10 + 2
    result += [f"{row} {column} - dummy {'R0' if column <= columns // 2 - 1 else 'R180'}"
               for row in range(rows) for column in range(columns)
               if row in (0, rows - 1) or column in (0, columns - 1)]
    return result


def four_units(lines):
    """Four units inside their ring, a grid the compiler has no array for."""
    cells = [f"{row} {column} - dummy R0" if row in (0, 3) or column in (0, 3)
             else f"{row} {column} {2 * (row - 1) + column - 1} unit R0"
             for row in range(4) for column in range(4)]
    return lines[:3] + ["row column element role orient"] + cells


def four_fields(lines):
    """The file as the compiler wrote it before the ring of dummies, with no orientation."""
    return [" ".join(line.split()[:4]) if line and not line.startswith("#") else line for line in lines]


GARBLED = {
    "missing element": (lambda lines: set_word(lines, 31, 2, "32"), r"element 31 missing; element 32 outside 0 to 31"),
    "repeated element": (lambda lines: set_word(lines, 3, 2, "5"),
                         r"element 5 placed more than once; element 3 missing"),
    "duplicate position": (lambda lines: set_word(set_word(lines, 7, 0, "0"), 7, 1, "0"),
                           r"row 0 column 0 is already placed on line 5$"),
    "row not a number": (lambda lines: set_word(lines, 4, 0, "x"), r"row 'x' is not a whole number"),
    "negative column": (lambda lines: set_word(lines, 4, 1, "-1"), r"column '-1' is not a whole number"),
    "fractional element": (lambda lines: set_word(lines, 4, 2, "4.0"), r"element '4.0' is not a whole number"),
    "dummy row not a number": (lambda lines: set_cell(lines, 0, 3, 0, "x"), r"row 'x' is not a whole number"),
    "unit without an element": (lambda lines: set_word(lines, 4, 2, "-"), r"element '-' is not a whole number"),
    "dummy with an element": (lambda lines: set_cell(lines, 0, 3, 2, "3"),
                              r"a dummy has no element, so its element is '-', not '3'"),
    "unit marked as a dummy": (lambda lines: set_word(lines, 4, 3, "dummy"),
                               r"a dummy has no element, so its element is '-', not '4'"),
    "unknown role": (lambda lines: set_word(lines, 4, 3, "spare"),
                     r"unknown role 'spare'; the compiler knows unit, dummy"),
    "unknown orientation": (lambda lines: set_word(lines, 4, 4, "MX"),
                            r"unknown orientation 'MX'; the compiler knows R0, R180"),
    "lower-case orientation": (lambda lines: set_cell(lines, 0, 0, 4, "r0"), r"unknown orientation 'r0'"),
    "extra field": (lambda lines: [line + " 1" if is_unit_line(line) else line for line in lines],
                    r"expected 5 fields \(row column element role orient\)"),
    "short line": (lambda lines: [" ".join(line.split()[:4]) if is_unit_line(line, 9) else line for line in lines],
                   r"expected 5 fields"),
    "position left out": (lambda lines: [line for line in lines if not is_unit_line(line, 9)],
                          r"grid of 6 rows by 10 columns is not full; nothing at row \d+ column \d+$"),
    "dummy left out of the ring": (lambda lines: [line for line in lines if line.split()[:2] != ["5", "9"]],
                                   r"grid of 6 rows by 10 columns is not full; nothing at row 5 column 9$"),
    "ring left out": (lambda lines: [line for line in lines if "dummy" not in line],
                      r"grid of 5 rows by 9 columns is not full; nothing at row 0 column 0, "),
    "top of the ring left out": (lambda lines: without_row(lines, 5),
                                 r"the units do not fill the grid inside one ring of dummies"),
    "unit on the ring": (lambda lines: exchange(lines, 9, 0, 3),
                         r"the units do not fill the grid inside one ring of dummies"),
    "unit in a corner": (lambda lines: exchange(lines, 0, 0, 0),
                         r"the units do not fill the grid inside one ring of dummies"),
    "second ring": (lambda lines: with_second_ring(lines),
                    r"the units do not fill the grid inside one ring of dummies"),
    "wrong column names": (lambda lines: ["row column cell role orient" if line.startswith("row") else line
                                          for line in lines],
                           r"expected the column names"),
    "four fields": (lambda lines: four_fields(lines), r"expected the column names 'row column element role orient'"),
    "no column names": (lambda lines: [line for line in lines if not line.startswith("row")],
                        r"expected the column names"),
    "too few units": (four_units, r"4 unit positions; an array has 8, 16, 32"),
    "empty file": (lambda lines: [], r"empty"),
    "comments only": (lambda lines: [line for line in lines if line.startswith("#")], r"empty"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_reader_refuses_garbled_placement(case, tmp_path):
    change, message = GARBLED[case]
    path = tmp_path / "garbled.placement"
    path.write_text(edited(change))
    with pytest.raises(PlacementError, match=message) as error:
        read_placement(path)
    print(f"{case}: {error.value}")


def test_reader_refuses_dummies_between_the_units():
    lines = []
    for line in generated_text(8).splitlines():
        words = line.split()
        if words[0].isdigit() and int(words[0]) >= 2:
            words[0] = str(int(words[0]) + 1)
            line = " ".join(words)
        lines.append(line)
    lines += [f"2 {column} - dummy {'R0' if column <= 2 else 'R180'}" for column in range(6)]
    text = "\n".join(lines) + "\n"
    print("dac8 with a row of dummies between its two rows of units")
    with pytest.raises(PlacementError, match="the units do not fill the grid inside one ring of dummies"):
        parse_placement(text, "split")


def test_reader_refuses_a_column_turned_two_ways():
    lines = []
    for line in generated_text(8).splitlines():
        words = line.split()
        if words[0] == "1" and words[1] == "2":
            words[4] = "R180"
            line = " ".join(words)
        lines.append(line)
    print("dac8 with the unit at row 1 column 2 turned, the rest of its column not")
    with pytest.raises(PlacementError, match="column 2 mixes R0 and R180"):
        parse_placement("\n".join(lines) + "\n", "mixed")


def test_reader_refuses_units_in_another_shape():
    rows, columns = 8, 4
    lines = ["row column element role orient"]
    element = 0
    for row in range(rows + 2):
        for column in range(columns + 2):
            orient = "R0" if column <= columns // 2 else "R180"
            if row in (0, rows + 1) or column in (0, columns + 1):
                lines.append(f"{row} {column} - dummy {orient}")
            else:
                lines.append(f"{row} {column} {element} unit {orient}")
                element += 1
    print("32 units in 8 rows by 4 columns")
    with pytest.raises(PlacementError, match="32 units in 8 rows by 4 columns; the array has 4 rows by 8 columns"):
        parse_placement("\n".join(lines) + "\n", "tall")


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(PlacementError, match="cannot read") as error:
        read_placement(tmp_path / "absent.placement")
    print(error.value)


def test_placer_refuses_other_sizes():
    for elements in (4, 31, 64, "32", 32.0, True):
        with pytest.raises(PlacementError):
            place(elements)
    print("4, 31, 64, '32', 32.0 and True elements are refused")


# Netlists

@pytest.mark.parametrize("elements", SIZES)
def test_netlist_follows_the_placement(elements):
    placement = place(elements)
    text = netlist(placement, "test")
    lines = text.splitlines()
    name = f"dac{elements}"
    selection = [f"d[{element}]" for element in range(elements)]
    assert lines[0] == f"* {name}"
    assert lines[2].split() == [".subckt", name, *selection, *SHARED_PORTS]
    assert lines[-1] == ".ends"

    # one instance for each position in placement order, a unit's d pin on the element placed there
    instances = lines[3:-1]
    order = [(site.row, site.column) for site in placement.sites]
    assert order == sorted(order)
    assert len(instances) == len(placement.sites)
    for site, line in zip(placement.sites, instances):
        words = line.split()
        if site.role == "unit":
            assert words == [f"xr{site.row}c{site.column}", f"d[{site.element}]", *SHARED_PORTS, UNIT], line
        else:
            assert words == [f"xr{site.row}c{site.column}", "vss", DUMMY], line

    # check each element is selected once and each dummy drawn once
    units = [line for line in instances if line.endswith(f" {UNIT}")]
    dummies = [line for line in instances if line.endswith(f" {DUMMY}")]
    assert sorted(line.split()[1] for line in units) == sorted(selection)
    assert len(dummies) == len(placement.dummies) == 2 * sum(GRIDS[elements]) + 4
    print(f"{name}: {len(units)} instances of {UNIT}, each on the selection line of its element, "
          f"and {len(dummies)} of {DUMMY} on vss")


@pytest.mark.parametrize("elements", SIZES)
def test_committed_files_are_current(elements):
    placement_path = ROOT / "cells" / f"dac{elements}.placement"
    netlist_path = ROOT / "cells" / f"dac{elements}.spice"
    print(f"comparing {placement_path.name} and {netlist_path.name} with what make netlist writes")
    assert placement_path.read_text() == generated_text(elements), \
        f"{placement_path.name} is stale; run make netlist"
    command = f"python -m tamdac.placement netlist cells/dac{elements}.placement"
    assert netlist_path.read_text() == netlist(read_placement(placement_path), command), \
        f"{netlist_path.name} is stale; run make netlist"


def test_command_line_writes_both_files(tmp_path):
    python = sys.executable
    placement = subprocess.run([python, "-m", "tamdac.placement", "place", "16"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout
    assert placement == generated_text(16)
    path = tmp_path / "dac16.placement"
    path.write_text(placement)
    spice = subprocess.run([python, "-m", "tamdac.placement", "netlist", str(path)], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout
    assert spice == netlist(place(16), f"python -m tamdac.placement netlist {path}")

    # a bad placement stops the command with no output
    refused = subprocess.run([python, "-m", "tamdac.placement", "netlist", str(MIRRORED) + ".absent"], cwd=ROOT,
                             capture_output=True, text=True)
    assert refused.returncode == 2 and refused.stdout == ""
    checked = subprocess.run([python, "-m", "tamdac.placement", "centroids", str(MIRRORED)], cwd=ROOT,
                             capture_output=True, text=True)
    assert checked.returncode == 2 and "off centre" in checked.stderr
    print(f"place and netlist agree with the library; a missing file and {MIRRORED.name} exit with status 2")


# Netlist in ngspice

def run_operating_point(elements, folder):
    """Node voltages of both bottom plates of every unit in phase 2, from one ngspice op."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / ".spiceinit").is_file(), f"no .spiceinit in {kit}"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")

    # tie every pin to a source, phase 2 with d high on every third element
    placement = read_placement(ROOT / "cells" / f"dac{elements}.placement")
    high = {element for element in range(elements) if element % 3 == 0}
    levels = {"phi1": 0, "phi2": 3.3, "inp": 1.2, "inn": 2.1, "vrefp": 2.65, "vrefn": 0.65, "topp": 1.65,
              "topn": 1.65, "vdrv": 3.3, "vss": 0}
    lines = [
        f"* dac{elements} operating point",
        f".lib {kit / 'models' / 'cornerMOShv.lib'} mos_tt",
        f".lib {kit / 'models' / 'cornerCAP.lib'} cap_typ",
        f".include {ROOT / 'cells' / 'dac_unit.spice'}",
        f".include {ROOT / 'cells' / 'dac_dummy.spice'}",
        f".include {ROOT / 'cells' / f'dac{elements}.spice'}",
    ]
    lines += [f"v{port} {port} 0 {level}" for port, level in levels.items()]
    lines += [f"vd{element} d[{element}] 0 {3.3 if element in high else 0}" for element in range(elements)]
    pins = [f"d[{element}]" for element in range(elements)] + list(SHARED_PORTS)
    lines.append(" ".join(["xdut", *pins, f"dac{elements}"]))
    plates = [f"v(xdut.xr{site.row}c{site.column}.bot{side})" for site in placement.units for side in "pn"]

    # probe each dummy behind the series resistor of its capacitor model
    dummies = [f"v(xdut.xr{site.row}c{site.column}.xcp.1)" for site in placement.dummies]
    probes = plates + dummies
    lines += [".control", "set num_threads=1", "op", "print " + " ".join(probes), ".endc", ".end"]
    deck = folder / "op.sp"
    deck.write_text("\n".join(lines) + "\n")

    # run one thread
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{output[-3000:]}"
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors[:10])
    values = {}
    for line in output.splitlines():
        if match := re.fullmatch(r"(v\(xdut\.xr\d+c\d+\.(?:bot[pn]|xcp\.1)\)) = (\S+)", line.strip()):
            values[match.group(1)] = float(match.group(2))
    assert sorted(values) == sorted(probes), f"ngspice printed {len(values)} of {len(probes)} node voltages"
    return placement, high, levels, values


@pytest.mark.parametrize("elements", SIZES)
def test_netlist_runs_in_ngspice(elements, tmp_path):
    placement, high, levels, values = run_operating_point(elements, tmp_path)

    # check every dummy sits on vss
    for site in placement.dummies:
        value = values[f"v(xdut.xr{site.row}c{site.column}.xcp.1)"]
        assert value == pytest.approx(levels["vss"], abs=1e-6), f"dummy xr{site.row}c{site.column} at {value} V"

    # every plate takes the reference that its own element's line selects
    for site in placement.units:
        on = site.element in high
        for side, reference in (("p", "vrefp" if on else "vrefn"), ("n", "vrefn" if on else "vrefp")):
            value = values[f"v(xdut.xr{site.row}c{site.column}.bot{side})"]
            assert value == pytest.approx(levels[reference], abs=1e-3), \
                f"xr{site.row}c{site.column} (element {site.element}) bot{side} at {value} V"
    print(f"dac{elements}: ngspice op finished, all {2 * len(placement.units)} bottom plates on the reference "
          f"of their element's d and all {len(placement.dummies)} dummies on vss")
