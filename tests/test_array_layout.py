# Array layout

import math
from pathlib import Path

import klayout.db as db
import pytest

from tamdac import cli
from tamdac.placement import UNIT_HEIGHT, UNIT_WIDTH, centroids, read_placement, tree_groups
from tamdac.layout import check, floorplan
from tamdac.layout.elements import ElementError, plate_centres, unit_elements

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sizing" / "dac32.json"
ARRAYS = (8, 16, 32)
LANE_LABEL = (50, 25)
METAL4 = (50, 0)
VIA3 = (49, 0)
PLATE_LABEL = (126, 25)
ROTATION = {"R0": 0, "R180": 180}

# The tests that read the compiled arrays go to one worker
ARRAYS_GROUP = pytest.mark.xdist_group("arrays")


def compile_array(elements, gds, out, placement=None):
    placement = placement or ROOT / "cells" / f"dac{elements}.placement"
    arguments = ["compile", "--elements", str(elements), "--placement", str(placement), "--sizing", str(SIZING),
                 "--gds", str(gds), "--out", str(out)]
    print("tamdac", " ".join(arguments))
    status = cli.main(arguments)
    assert status == 0, f"tamdac compile --elements {elements} exited {status}"


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def grid_of(layout, name):
    """Lower-left corner of the ring of cells and the centre of the active grid, in um."""
    top = layout.cell(name)
    cells = db.DBox()
    active = db.DBox()
    for instance in top.each_inst():
        if instance.cell.name in ("dac_unit", "dac_dummy"):
            cells += instance.dbbox()
        if instance.cell.name == "dac_unit":
            active += instance.dbbox()
    assert not active.empty(), f"{name} has no dac_unit"
    return (cells.left, cells.bottom), active.center()


def pitches(x, y, centre):
    return (x - centre.x) / UNIT_WIDTH, (y - centre.y) / UNIT_HEIGHT


def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def group_offsets(layout, name, count):
    """Offset in pitches of each tree group's centroid from the active grid's centre, from the GDS."""
    found = unit_elements(layout, name)
    _, centre = grid_of(layout, name)
    offsets = {}
    for group in tree_groups(count):
        x, y = centroid([(found[element].x, found[element].y) for element in group])
        offsets[group[0], group[-1]] = pitches(x, y, centre)
    return offsets


# Arrays compiled once for the module
@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    for count in ARRAYS:
        compile_array(count, folder / "gds", folder / "out")
    return folder


@ARRAYS_GROUP
@pytest.mark.parametrize("count", ARRAYS)
def test_layout_check_passes(arrays, count):
    path = arrays / "gds" / f"dac{count}.gds"
    problems = check.check(path)
    print(f"layout check of {path.name}:", "; ".join(problems) or "clean")
    assert problems == []


@ARRAYS_GROUP
def test_layout_check_names_a_dummy_on_an_active_position(arrays, tmp_path):
    layout = read_gds(arrays / "gds" / "dac16.gds")
    top = layout.cell("dac16")
    units = [instance for instance in top.each_inst() if instance.cell.name == "dac_unit"]
    left = min(instance.bbox().left for instance in units)
    bottom = min(instance.bbox().bottom for instance in units)

    # Stack a dummy on the unit at row 2 column 1
    width, height = units[0].bbox().width(), units[0].bbox().height()
    target = db.Point(left + width, bottom + 2 * height)
    found = [instance for instance in units if instance.bbox().p1 == target]
    assert len(found) == 1, f"{len(found)} dac_unit instances at row 2 column 1"
    top.insert(db.CellInstArray(layout.cell("dac_dummy").cell_index(), found[0].cplx_trans))
    path = tmp_path / "dac16.gds"
    layout.write(str(path))

    problems = check.check(path)
    print("layout check of dac16 with a dummy on row 2 column 1:", "; ".join(problems) or "clean")
    assert problems == ["dac_dummy sits on the active position row 2 column 1"]


@ARRAYS_GROUP
@pytest.mark.parametrize("count", ARRAYS)
def test_lanes_lead_to_the_placed_units(arrays, count):
    name = f"dac{count}"
    layout = read_gds(arrays / "gds" / f"{name}.gds")
    found = unit_elements(layout, name)
    (left, bottom), _ = grid_of(layout, name)

    # place each element's unit on the grid of the placement file
    drawn = {}
    for element, unit in found.items():
        column = math.floor((unit.x - left) / UNIT_WIDTH)
        row = math.floor((unit.y - bottom) / UNIT_HEIGHT)
        drawn[element] = (row, column, unit.rotation)
    placement = read_placement(ROOT / "cells" / f"{name}.placement")
    placed = {site.element: (site.row, site.column, ROTATION[site.orient]) for site in placement.units}
    print(f"{name}: {len(found)} lanes each reach one unit; row, column, rotation of element 0 to 3:",
          [drawn[element] for element in range(4)])
    assert sorted(found) == list(range(count))
    assert drawn == placed


@ARRAYS_GROUP
@pytest.mark.parametrize("count", ARRAYS)
def test_switching_groups_share_the_centre(arrays, count):
    name = f"dac{count}"
    offsets = group_offsets(read_gds(arrays / "gds" / f"{name}.gds"), name, count)
    for (first, last), (x, y) in offsets.items():
        print(f"{name} elements {first:>2} to {last:>2}: x {x:+.3f}, y {y:+.3f} pitches")
    off = {group: offset for group, offset in offsets.items() if max(map(abs, offset)) > 0.5}
    assert off == {}, f"groups off centre by more than half a pitch: {off}"


@ARRAYS_GROUP
@pytest.mark.parametrize("count", ARRAYS)
def test_top_plates_share_the_centre(arrays, count):
    name = f"dac{count}"
    layout = read_gds(arrays / "gds" / f"{name}.gds")
    _, centre = grid_of(layout, name)
    plates = plate_centres(layout, name)
    for net, points in plates.items():
        x, y = pitches(*centroid(points), centre)
        print(f"{name} {net}: {len(points)} plates, centroid x {x:+.3f}, y {y:+.3f} pitches")
        assert len(points) == count
        assert max(abs(x), abs(y)) <= 0.5


def swapped_placement(folder, first, second):
    """Copy of cells/dac32.placement with two elements exchanged."""
    lines = (ROOT / "cells" / "dac32.placement").read_text().splitlines()
    swap = {str(first): str(second), str(second): str(first)}
    edited = []
    for line in lines:
        words = line.split()
        if len(words) == 5 and words[3] == "unit" and words[2] in swap:
            row, column, element, role, orient = words
            line = f"{row:>3} {column:>6} {swap[element]:>7} {role:<5} {orient}"
        edited.append(line)
    changed = sum(old != new for old, new in zip(lines, edited))
    assert changed == 2, f"the swap changed {changed} lines, expected 2"
    path = Path(folder) / "dac32.placement"
    path.write_text("\n".join(edited) + "\n")
    return path


def test_mirrored_pair_is_seen_off_centre(tmp_path):
    placement = swapped_placement(tmp_path, 1, 14)
    compile_array(32, tmp_path / "gds", tmp_path / "out", placement)
    offsets = group_offsets(read_gds(tmp_path / "gds" / "dac32.gds"), "dac32", 32)
    off = {group for group, offset in offsets.items() if max(map(abs, offset)) > 0.5}
    for group in sorted(off):
        x, y = offsets[group]
        print(f"off centre: elements {group[0]:>2} to {group[1]:>2} at x {x:+.3f}, y {y:+.3f} pitches")

    # compare with the placement's own centroids
    expected = {(item.first, item.last) for item in centroids(read_placement(placement))
                if item.off_centre(0.5)}
    assert {(0, 1), (14, 15)} <= off
    assert off == expected


@ARRAYS_GROUP
@pytest.mark.parametrize("count", ARRAYS)
def test_netlist_equals_the_committed_one(arrays, count):
    def body(path):
        lines = path.read_text().splitlines()
        generated = [line for line in lines if line.startswith("* Generated by")]
        assert len(generated) == 1, f"{path} has {len(generated)} generated-by lines"
        return [line for line in lines if line not in generated]

    written = body(arrays / "out" / f"dac{count}.spice")
    committed = body(ROOT / "cells" / f"dac{count}.spice")
    print(f"dac{count}.spice: {len(written)} lines written, {len(committed)} committed")
    assert written == committed


# Faults drawn into a copy of dac8
def text_shape(layout, top, layer, text):
    found = [shape for shape in top.shapes(layout.find_layer(*layer)).each()
             if shape.is_text() and shape.text_string == text]
    assert len(found) == 1, f"{len(found)} labels {text}"
    return found[0]


def lane_via(layout, top, text):
    label = text_shape(layout, top, LANE_LABEL, text)
    found = [shape for shape in top.shapes(layout.find_layer(*VIA3)).each()
             if shape.bbox().center().x == label.text.x]
    assert len(found) == 1, f"{len(found)} Via3 over the lane of {text}"
    return found[0]


def drop_label(layout, top):
    top.shapes(layout.find_layer(*LANE_LABEL)).erase(text_shape(layout, top, LANE_LABEL, "d[3]"))


def label_off_metal(layout, top):
    text_shape(layout, top, LANE_LABEL, "d[3]").transform(db.Trans(0, -5000))


def drop_via(layout, top):
    top.shapes(layout.find_layer(*VIA3)).erase(lane_via(layout, top, "d[3]"))


def via_below_units(layout, top):
    label = text_shape(layout, top, LANE_LABEL, "d[3]")
    via = lane_via(layout, top, "d[3]")
    via.transform(db.Trans(0, label.text.y - via.bbox().center().y))


def label_on_other_lane(layout, top):
    label = text_shape(layout, top, LANE_LABEL, "d[3]")
    other = text_shape(layout, top, LANE_LABEL, "d[5]")
    label.transform(db.Trans(other.text.x - label.text.x, 0))


def renamed_label(layout, top):
    label = text_shape(layout, top, LANE_LABEL, "d[3]")
    label.text = db.Text("d[5]", label.text.trans)


def shorted_lanes(layout, top):
    # d[0] and d[6] run side by side down column 1 with no other wire between them
    first = text_shape(layout, top, LANE_LABEL, "d[0]").text
    second = text_shape(layout, top, LANE_LABEL, "d[6]").text
    top.shapes(layout.find_layer(*METAL4)).insert(db.Box(first.x, first.y - 150, second.x, first.y + 150))


@pytest.mark.parametrize("fault, messages", [
    (drop_label, ["is reached by no label", "element 3 has no label"]),
    (label_off_metal, ["label d[3] at", "is on no Metal4", "is reached by no label"]),
    (drop_via, ["label d[3] at", "its Metal4 has no Via3, so it reaches no unit"]),
    (via_below_units, ["label d[3] at", "its Via3 lies in no dac_unit"]),
    (label_on_other_lane, ["is reached by 2 labels (d[3], d[5])", "is reached by no label"]),
    (renamed_label, ["element 5 labelled more than once", "element 3 has no label"]),
    (shorted_lanes, ["label d[0] at", "label d[6] at", "reaches 2 dac_unit instances"]),
], ids=lambda value: value.__name__ if callable(value) else "")
@ARRAYS_GROUP
def test_broken_lanes_are_named(arrays, fault, messages):
    layout = read_gds(arrays / "gds" / "dac8.gds")
    top = layout.cell("dac8")
    fault(layout, top)
    with pytest.raises(ElementError) as error:
        unit_elements(layout, "dac8")
    print(error.value)
    for message in messages:
        assert message in str(error.value)


def plate_label_off_mim(layout, cell):
    text_shape(layout, cell, PLATE_LABEL, "topp").transform(db.Trans(0, -12000))


def second_plate_label(layout, cell):
    topn = text_shape(layout, cell, PLATE_LABEL, "topn")
    cell.shapes(layout.find_layer(*PLATE_LABEL)).insert(db.Text("topp", topn.text.trans))


@pytest.mark.parametrize("fault, messages", [
    (plate_label_off_mim, ["label topp at", "is on 0 MIM shapes, not one", "no MIM top plate labelled topp"]),
    (second_plate_label, ["carries 2 labels (topn, topp)"]),
], ids=lambda value: value.__name__ if callable(value) else "")
@ARRAYS_GROUP
def test_broken_plate_labels_are_named(arrays, fault, messages):
    layout = read_gds(arrays / "gds" / "dac8.gds")
    fault(layout, layout.cell("dac_unit"))
    with pytest.raises(ElementError) as error:
        plate_centres(layout, "dac8")
    print(error.value)
    for message in messages:
        assert message in str(error.value)


def test_missing_gds_is_named(tmp_path):
    with pytest.raises(ElementError, match="is missing") as error:
        unit_elements(tmp_path / "dac8.gds", "dac8")
    print(error.value)


# Floor plan

@ARRAYS_GROUP
def test_floorplan_numbers_every_unit(arrays, tmp_path):
    picture = tmp_path / "dac8.png"
    result = floorplan.main([str(arrays / "gds" / "dac8.gds"), str(picture), "--command", "test"])
    print(f"floor plan of dac8: {picture.stat().st_size} bytes")
    assert result == 0 and picture.stat().st_size > 10000


@pytest.mark.parametrize("content", [None, b"not a layout\n"])
def test_floorplan_refuses_a_missing_or_garbled_file(tmp_path, content, capsys):
    path = tmp_path / "dac8.gds"
    if content is not None:
        path.write_bytes(content)
    assert floorplan.main([str(path), str(tmp_path / "dac8.png")]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "cannot read" in message and not (tmp_path / "dac8.png").exists()
