# Layout check of the DAC arrays

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tamdac.layout.check import check, main

ROOT = Path(__file__).resolve().parents[1]
WIDTH, HEIGHT = 21330, 18945
GRIDS = {8: (2, 4), 16: (4, 4), 32: (4, 8)}
RING_SPACE = 2000
RING_WIDTH = 1500
PR_BOUNDARY = (189, 4)
ACTIV = (1, 0)
PSD = (14, 0)
METAL1 = (8, 0)


def stand_in(layout, name):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, WIDTH, HEIGHT))
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(1000, 1000, 6000, 3000))
    return cell


def ring_box(elements):
    """Outer edge of the guard ring around the dummies."""
    rows, columns = GRIDS[elements]
    margin = RING_SPACE + RING_WIDTH
    return db.Box(-WIDTH - margin, -HEIGHT - margin, (columns + 1) * WIDTH + margin, (rows + 1) * HEIGHT + margin)


def array(elements):
    """A clean array of stand-in cells: units, their dummy ring and the guard ring."""
    rows, columns = GRIDS[elements]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"dac{elements}")
    unit = stand_in(layout, "dac_unit")
    dummy = stand_in(layout, "dac_dummy")

    # Give the unit a tap of its own
    # Activ AND pSD without Metal1 inside a sub-cell must not count as part of the ring.
    tap = layout.create_cell("tap")
    for layer in (ACTIV, PSD):
        tap.shapes(layout.layer(*layer)).insert(db.Box(0, 0, 2000, 1000))
    unit.insert(db.CellInstArray(tap.cell_index(), db.Trans(3000, 5000)))

    # Place units and dummies, the right half turned by 180 degrees
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            cell = unit if 0 <= row < rows and 0 <= column < columns else dummy
            x, y = column * WIDTH, row * HEIGHT
            if column >= columns // 2:
                trans = db.Trans(db.Trans.R180, x + WIDTH, y + HEIGHT)
            else:
                trans = db.Trans(x, y)
            top.insert(db.CellInstArray(cell.cell_index(), trans))

    draw_ring(layout, top, ring_box(elements))
    return layout, top


def draw_ring(layout, top, outer):
    """A closed guard ring of Activ, pSD and Metal1 inside the box outer."""
    ring = db.Region(outer) - db.Region(outer.enlarged(-RING_WIDTH, -RING_WIDTH))
    for layer in (ACTIV, PSD, METAL1):
        top.shapes(layout.layer(*layer)).insert(ring)


def instance_at(top, row, column):
    box = db.Box(column * WIDTH, row * HEIGHT, (column + 1) * WIDTH, (row + 1) * HEIGHT)
    found = [instance for instance in top.each_inst() if instance.bbox() == box]
    assert len(found) == 1, f"no single instance at row {row} column {column}"
    return found[0]


def cut(layout, top, box, layers=(ACTIV, PSD, METAL1)):
    for layer in layers:
        shapes = top.shapes(layout.layer(*layer))
        left = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(left)


def write(layout, path):
    layout.write(str(path))
    return path


def problems_of(path):
    problems = check(path)
    for problem in problems:
        print("  problem:", problem)
    return problems


def assert_single(problems, expected):
    assert len(problems) == 1, problems
    assert expected in problems[0], problems


@pytest.mark.parametrize("elements", sorted(GRIDS))
def test_clean_array_passes(tmp_path, capsys, elements):
    rows, columns = GRIDS[elements]
    dummies = (rows + 2) * (columns + 2) - elements
    path = write(array(elements)[0], tmp_path / f"dac{elements}.gds")
    with capsys.disabled():
        print(f"\nchecking a clean {rows} x {columns} array")
    assert main([str(path)]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert out == f"layout-check: dac{elements}: {elements} units, {dummies} dummies around them, guard ring closed\n"


def test_gap_in_side_fails(tmp_path):
    print("checking a ring with a 1 um gap in its left side")
    layout, top = array(16)
    outer = ring_box(16)
    cut(layout, top, db.Box(outer.left, 20000, outer.left + RING_WIDTH, 21000))
    assert_single(problems_of(write(layout, tmp_path / "dac16.gds")),
                  "guard ring is open: gap in the left side from y = 20.000 to 21.000 um")


def test_gap_of_one_database_unit_fails(tmp_path):
    print("checking a ring with a gap one database unit wide in its top side")
    layout, top = array(32)
    outer = ring_box(32)
    cut(layout, top, db.Box(50000, outer.top - RING_WIDTH, 50001, outer.top), layers=(ACTIV, PSD))
    assert_single(problems_of(write(layout, tmp_path / "dac32.gds")),
                  "guard ring is open: gap in the top side from x = 50.000 to 50.001 um")


def test_missing_ring_corner_fails(tmp_path):
    print("checking a ring without its top-right corner")
    layout, top = array(8)
    outer = ring_box(8)
    cut(layout, top, db.Box(outer.right - RING_WIDTH, outer.top - RING_WIDTH, outer.right, outer.top))
    assert_single(problems_of(write(layout, tmp_path / "dac8.gds")), "guard ring is open at the top-right corner")


def test_missing_ring_fails(tmp_path):
    print("checking an array without a guard ring")
    layout, top = array(16)
    cut(layout, top, ring_box(16))
    assert_single(problems_of(write(layout, tmp_path / "dac16.gds")), "no guard ring")


def test_ring_without_metal1_fails(tmp_path):
    print("checking a ring whose bottom side lacks Metal1 over 5 um")
    layout, top = array(16)
    outer = ring_box(16)
    cut(layout, top, db.Box(10000, outer.bottom, 15000, outer.bottom + RING_WIDTH), layers=(METAL1,))
    assert_single(problems_of(write(layout, tmp_path / "dac16.gds")),
                  "guard ring is not tied: 7.500 um2 of it has no Metal1")


def test_missing_corner_dummy_fails(tmp_path):
    print("checking an array without the bottom-left dummy")
    layout, top = array(16)
    instance_at(top, -1, -1).delete()
    assert_single(problems_of(write(layout, tmp_path / "dac16.gds")),
                  "no dac_dummy at the bottom-left corner, row -1 column -1")


@pytest.mark.parametrize("side, row, column", [
    ("bottom", -1, 1), ("top", 4, 6), ("left", 2, -1), ("right", 1, 8),
])
def test_missing_side_dummy_fails(tmp_path, side, row, column):
    print(f"checking a 4 x 8 array without the dummy at row {row} column {column}")
    layout, top = array(32)
    instance_at(top, row, column).delete()
    assert_single(problems_of(write(layout, tmp_path / "dac32.gds")),
                  f"no dac_dummy on the {side} side, row {row} column {column}")


def test_shifted_dummy_fails(tmp_path):
    print("checking a dummy shifted right by one database unit")
    layout, top = array(16)
    instance_at(top, 4, 3).transform(db.Trans(1, 0))
    assert_single(problems_of(write(layout, tmp_path / "dac16.gds")),
                  "dac_dummy at row 4 column 3 is off its grid box by (0.001, 0.000) um")


@pytest.mark.parametrize("elements, row, column", [(16, 2, 1), (32, 3, 6)])
def test_dummy_on_active_position_fails(tmp_path, elements, row, column):
    print(f"checking dac{elements} with a dac_dummy stacked on the unit at row {row} column {column}")
    layout, top = array(elements)
    unit = instance_at(top, row, column)
    top.insert(db.CellInstArray(layout.cell("dac_dummy").cell_index(), unit.trans))
    assert_single(problems_of(write(layout, tmp_path / f"dac{elements}.gds")),
                  f"dac_dummy sits on the active position row {row} column {column}")


def partial_ring(layout, top, elements, side):
    """Replace the guard ring by a closed ring whose one side runs through the middle of the array."""
    rows, columns = GRIDS[elements]
    outer = ring_box(elements)
    cut(layout, top, outer)
    edges = {"left": outer.left, "bottom": outer.bottom, "right": outer.right, "top": outer.top}
    edges[side] = columns // 2 * WIDTH if side in ("left", "right") else rows // 2 * HEIGHT
    short = db.Box(edges["left"], edges["bottom"], edges["right"], edges["top"])
    draw_ring(layout, top, short)
    return short


@pytest.mark.parametrize("side", ["right", "top", "left", "bottom"])
def test_ring_around_part_of_the_array_fails(tmp_path, side):
    print(f"checking dac16 whose closed guard ring is short on the {side} side and misses half the array")
    layout, top = array(16)
    short = partial_ring(layout, top, 16, side)
    rows, columns = GRIDS[16]
    instances = db.Box(-WIDTH, -HEIGHT, (columns + 1) * WIDTH, (rows + 1) * HEIGHT)
    assert_single(problems_of(write(layout, tmp_path / "dac16.gds")),
                  f"guard ring does not surround the array: ring spans {short.to_dtype(0.001)} um, "
                  f"instances {instances.to_dtype(0.001)} um")


def test_missing_file_fails(tmp_path, capsys):
    print("checking a file that does not exist")
    path = tmp_path / "dac16.gds"
    assert_single(problems_of(path), "is missing")
    assert main([str(path)]) == 2
    assert "layout-check: dac16: " in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    print("checking a few bytes of text named .gds")
    path = tmp_path / "dac8.gds"
    path.write_text("not a layout\n")
    assert_single(problems_of(path), "cannot read")
    assert main([str(path)]) == 2
    assert "layout-check: dac8: cannot read" in capsys.readouterr().err


def test_other_top_cell_fails(tmp_path):
    print("checking dac8.gds whose top cell is dac16")
    layout, top = array(8)
    top.name = "dac16"
    assert_single(problems_of(write(layout, tmp_path / "dac8.gds")), "no top cell named dac8 (top cells: dac16)")


def test_no_unit_fails(tmp_path):
    print("checking an array without dac_unit instances")
    layout, top = array(16)
    layout.prune_cell(layout.cell("dac_unit").cell_index(), -1)
    assert_single(problems_of(write(layout, tmp_path / "dac16.gds")), "no dac_unit instance in dac16")


def test_missing_unit_fails(tmp_path):
    print("checking a 4 x 4 array without the unit at row 1 column 2")
    layout, top = array(16)
    instance_at(top, 1, 2).delete()
    assert_single(problems_of(write(layout, tmp_path / "dac16.gds")),
                  "active grid 4 x 4 has no dac_unit at row 1 column 2")


def test_command_line(tmp_path):
    print("running python -m tamdac.layout.check on a clean dac8 and an open dac16")
    clean = write(array(8)[0], tmp_path / "dac8.gds")
    layout, top = array(16)
    outer = ring_box(16)
    cut(layout, top, db.Box(outer.left, outer.bottom, outer.left + RING_WIDTH, outer.bottom + RING_WIDTH))
    broken = write(layout, tmp_path / "dac16.gds")
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "tamdac.layout.check", str(clean), str(broken)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 1
    assert result.stdout == "layout-check: dac8: 8 units, 16 dummies around them, guard ring closed\n"
    assert result.stderr == "layout-check: dac16: guard ring is open at the bottom-left corner\n"
