# Unit cell layout

import json
import os
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tamdac import cli
from tamdac.placement import UNIT_HEIGHT, UNIT_WIDTH
from tamdac.layout import pcells, unit

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sizing" / "dac32.json"
ARRAYS = (8, 16, 32)
PORTS = {
    "d": (30, 25), "phi1": (50, 25), "phi2": (50, 25), "inp": (50, 25), "inn": (50, 25),
    "vrefp": (50, 25), "vrefn": (50, 25), "vdrv": (50, 25), "vss": (50, 25),
    "topp": (126, 25), "topn": (126, 25),
}
MIM = (36, 0)
PR_BOUNDARY = (189, 4)

# The tests that read the compiled arrays go to one worker
ARRAYS_GROUP = pytest.mark.xdist_group("arrays")


def compile_array(elements, gds, out, placement=None, sizing=SIZING, tech=None):
    """Exit status of `tamdac compile`, run in this process."""
    arguments = ["compile", "--elements", str(elements), "--gds", str(gds), "--out", str(out), "--sizing", str(sizing)]
    if placement is None and elements in ARRAYS:
        placement = ROOT / "cells" / f"dac{elements}.placement"
    if placement is not None:
        arguments += ["--placement", str(placement)]
    if tech is not None:
        arguments += ["--tech", str(tech)]
    print("tamdac", " ".join(arguments))
    return cli.main(arguments)


def sizing_copy(folder, **changes):
    """Copy of the sizing tool's output with entries changed, named group__name; None removes one."""
    data = json.loads(SIZING.read_text())
    for key, value in changes.items():
        group, name = key.split("__")
        if value is None:
            del data[group][name]
        else:
            data[group][name] = value
    path = Path(folder) / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def empty_folders(tmp_path):
    gds, out = tmp_path / "gds", tmp_path / "out"
    gds.mkdir()
    out.mkdir()
    return gds, out


def assert_nothing_written(gds, out):
    left = sorted(path.name for folder in (gds, out) for path in folder.iterdir())
    assert left == [], f"a refused compile left {left}"


def refused(capsys, status, message, gds, out):
    """Check an exit of 2 with the message and no file written; return the message printed."""
    said = capsys.readouterr().err.strip()
    print(said)
    assert status == 2, f"exit {status}, expected 2"
    assert said.startswith("tamdac compile: "), said
    assert message in said
    assert_nothing_written(gds, out)
    return said


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def kit_params():
    return json.loads(pcells.tech_file().read_text())


# Arrays compiled once for the module
@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    for elements in ARRAYS:
        status = compile_array(elements, folder / "gds", folder / "out")
        assert status == 0, f"tamdac compile --elements {elements} exited {status}"
    return folder


@pytest.fixture(scope="module")
def unit_layout(arrays):
    return read_gds(arrays / "gds" / "dac_unit.gds")


@ARRAYS_GROUP
def test_drawn_unit_is_the_committed_pitch(unit_layout):
    top = unit_layout.top_cell()
    assert top.name == "dac_unit"
    box = top.dbbox()
    boundary = [shape.dbbox() for shape in top.shapes(unit_layout.find_layer(*PR_BOUNDARY)).each()]
    print(f"dac_unit is {box.width():.3f} um by {box.height():.3f} um, prBoundary {boundary}")
    assert box.width() == pytest.approx(UNIT_WIDTH, abs=0.001)
    assert box.height() == pytest.approx(UNIT_HEIGHT, abs=0.001)
    assert boundary == [db.DBox(0, 0, UNIT_WIDTH, UNIT_HEIGHT)]


@ARRAYS_GROUP
def test_every_port_labelled_on_metal_in_top_cell(unit_layout):
    top = unit_layout.top_cell()
    found = {}
    for layer, datatype in set(PORTS.values()):
        index = unit_layout.find_layer(layer, datatype)
        assert index is not None, f"no label layer {layer}/{datatype}"
        metal = db.Region(top.begin_shapes_rec(unit_layout.find_layer(layer, 0)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0, \
                    f"label {shape.text.string} is not on metal {layer}/0"
                found[shape.text.string] = (layer, datatype)
    print("labelled on metal:", ", ".join(sorted(found)))
    assert found == PORTS


@ARRAYS_GROUP
def test_two_capacitors_side_by_side(unit_layout):
    side = json.loads(SIZING.read_text())["unit"]["side_um"]
    top = unit_layout.top_cell()
    mim = db.Region(top.begin_shapes_rec(unit_layout.find_layer(*MIM))).merged()
    boxes = sorted((polygon.bbox().to_dtype(unit_layout.dbu) for polygon in mim.each()), key=lambda box: box.left)
    print("MIM boxes:", boxes)
    assert len(boxes) == 2
    for box in boxes:
        assert box.width() == pytest.approx(side)
        assert box.height() == pytest.approx(side)
    assert boxes[0].bottom == boxes[1].bottom
    assert boxes[0].right < boxes[1].left


@ARRAYS_GROUP
def test_rotated_copy_has_same_outline(unit_layout):
    box = unit_layout.top_cell().bbox()
    turned = box.transformed(db.Trans(db.Trans.R180, box.right + box.left, box.top + box.bottom))
    print(f"outline {box}, turned {turned}")
    assert turned == box


def change_id(value):
    if isinstance(value, dict):
        return ",".join(f"{key.split('__')[1]}={item}" for key, item in value.items())
    return value.split()[0]


@pytest.mark.parametrize("change, rule", [
    ({"unit__side_um": 1.13}, "MIM.a"),
    ({"unit__side_um": 1.14}, "MIM.f"),
    ({"switch__wn_um": 0.29}, "nmosHV_minW = 0.3 um"),
    ({"switch__wp_um": 0.03}, "pmosHV_minW = 0.3 um"),
    ({"switch__ln_um": 0.44}, "Gat.a3"),
    ({"switch__lp_um": 0.39}, "Gat.a4"),
    ({"driver__width_um": 0.29}, "nmosHV_minW = 0.3 um"),
    ({"unit__side_um": 75.01}, "MIM.g"),
    ({"unit__side_um": 1e4}, "MIM.g"),
    ({"switch__wn_um": 10.01}, "nmosHV_maxW = 10 um"),
    ({"switch__wn_um": 1e3}, "nmosHV_maxW = 10 um"),
    ({"switch__wp_um": 10.01}, "pmosHV_maxW = 10 um"),
    ({"switch__ln_um": 10.01}, "nmosHV_maxL = 10 um"),
    ({"switch__lp_um": 10.01}, "pmosHV_maxL = 10 um"),
    ({"driver__width_um": 10.01}, "nmosHV_maxW = 10 um"),
    ({"unit__side_um": "9um"}, "unit.side_um = '9um', not a number of um"),
    ({"switch__lp_um": float("nan")}, "switch.lp_um = nan, not a number of um"),
    ({"switch__wp_um": True}, "switch.wp_um = True, not a number of um"),
], ids=change_id)
def test_refusal_names_rule_and_leaves_no_gds(tmp_path, capsys, change, rule):
    gds, out = empty_folders(tmp_path)
    status = compile_array(8, gds, out, sizing=sizing_copy(tmp_path, **change))
    refused(capsys, status, rule, gds, out)


@pytest.mark.parametrize("make, message", [
    (None, "cannot read the sizing file"),
    (lambda path: path.write_text(SIZING.read_text()[:300]), "is not JSON"),
    (lambda path: sizing_copy(path.parent, switch__wn_um=None), "has no switch.wn_um"),
    (lambda path: sizing_copy(path.parent, switch__wn_um="0.345"), "gives switch.wn_um = '0.345', not a number"),
], ids=["missing", "garbled", "no_wn", "string_value"])
def test_bad_sizing_file_is_refused(tmp_path, capsys, make, message):
    gds, out = empty_folders(tmp_path)
    sizing = tmp_path / "sizing.json"
    if make:
        make(sizing)
    status = compile_array(8, gds, out, sizing=sizing)
    refused(capsys, status, message, gds, out)


def test_unit_off_the_pitch_is_refused(tmp_path, capsys):
    gds, out = empty_folders(tmp_path)
    status = compile_array(8, gds, out, sizing=sizing_copy(tmp_path, unit__side_um=9.5))
    refused(capsys, status, f"the placement's pitch is {UNIT_WIDTH} um by {UNIT_HEIGHT} um", gds, out)


def drawn(tmp_path, **change):
    """The unit cell of an edited sizing, drawn into a new layout."""
    limits = unit.read_limits(pcells.tech_file())
    sizes = unit.check_sizes(unit.read_sizing(sizing_copy(tmp_path, **change)), limits)
    print("drawing dac_unit with", sizes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, geometry = unit.build(layout, sizes, limits)
    print(f"drawn {geometry.width:.3f} um by {geometry.height:.3f} um")
    mim = db.Region(cell.begin_shapes_rec(layout.find_layer(*MIM))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in mim.each()]


def test_just_inside_minimum_is_drawn(tmp_path):
    boxes = drawn(tmp_path, unit__side_um=1.145, switch__wn_um=0.3, switch__ln_um=0.45,
                  switch__wp_um=0.3, switch__lp_um=0.4, driver__width_um=0.3)
    assert [(round(box.width(), 3), round(box.height(), 3)) for box in boxes] == [(1.145, 1.145)] * 2


def test_just_inside_every_maximum_is_drawn(tmp_path):
    boxes = drawn(tmp_path, unit__side_um=75, switch__wn_um=10, switch__ln_um=10,
                  switch__wp_um=10, switch__lp_um=10, driver__width_um=10)
    assert [round(box.width() * box.height(), 3) for box in boxes] == [5625.0, 5625.0]


def test_bounds_come_from_the_technology_file(tmp_path, capsys):
    kit = kit_params()
    kit["techParams"]["nmosHV_maxW"] = "5u"
    tech = tmp_path / "tech.json"
    tech.write_text(json.dumps(kit))
    gds, out = empty_folders(tmp_path)
    status = compile_array(8, gds, out, sizing=sizing_copy(tmp_path, switch__wn_um=5.01), tech=tech)
    refused(capsys, status, "nmosHV_maxW = 5 um", gds, out)


def without_mim_g(kit):
    del kit["techParams"]["Mim_g"]
    return json.dumps(kit)


def garbled_value(kit):
    kit["techParams"]["pmosHV_minL"] = "fouru"
    return json.dumps(kit)


def zero_value(kit):
    kit["techParams"]["Mim_a"] = "0"
    return json.dumps(kit)


@pytest.mark.parametrize("make, message", [
    (None, "cannot read the kit's technology parameters"),
    (lambda kit: json.dumps(kit)[:200], "no readable techParams"),
    (lambda kit: json.dumps({"Layers": kit["Layers"]}), "no readable techParams"),
    (without_mim_g, "have no Mim_g"),
    (garbled_value, "pmosHV_minL: 'four' is not a number"),
    (zero_value, "no positive number for Mim_a"),
], ids=["missing", "truncated", "no_params", "no_mim_g", "garbled_value", "zero_value"])
def test_bad_technology_file_is_refused(tmp_path, capsys, make, message):
    tech = tmp_path / "tech.json"
    if make:
        tech.write_text(make(kit_params()))
    gds, out = empty_folders(tmp_path)
    status = compile_array(8, gds, out, tech=tech)
    refused(capsys, status, message, gds, out)


def unchanged(lines):
    return lines


def twice(lines):
    return [line.replace("      7 unit", "      0 unit") for line in lines]


def left_out(lines):
    return [line for line in lines if "      7 unit" not in line]


def renumbered(lines):
    return [line.replace("      7 unit", "      8 unit") for line in lines]


@pytest.mark.parametrize("elements, edit, message", [
    (12, None, "an array has 8, 16, 32 elements, not 12"),
    (8, twice, "element 0 placed more than once; element 7 missing"),
    (8, left_out, "is not full; nothing at row 1 column 4"),
    (8, renumbered, "element 7 missing; element 8 outside 0 to 7"),
    (16, unchanged, "places 8 elements, not 16"),
], ids=["twelve", "element_twice", "element_left_out", "element_renumbered", "count_mismatch"])
def test_bad_array_is_refused(tmp_path, capsys, elements, edit, message):
    placement = None
    if edit:
        lines = (ROOT / "cells" / "dac8.placement").read_text().splitlines()
        edited = edit(lines)
        assert edit is unchanged or edited != lines, "the edit found no line of element 7"
        placement = tmp_path / "dac8.placement"
        placement.write_text("\n".join(edited) + "\n")
    gds, out = empty_folders(tmp_path)
    status = compile_array(elements, gds, out, placement=placement)
    refused(capsys, status, message, gds, out)


def test_command_line_writes_every_file(tmp_path):
    gds, out = tmp_path / "gds", tmp_path / "out"
    command = [sys.executable, "-m", "tamdac", "compile", "--elements", "8", "--sizing", str(SIZING),
               "--gds", str(gds), "--out", str(out)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ), capture_output=True, text=True, timeout=300)
    print(result.stdout.strip(), result.stderr.strip())
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("tamdac compile: dac8 ")
    assert sorted(path.name for path in gds.iterdir()) == ["dac8.gds", "dac_dummy.gds", "dac_unit.gds"]
    assert sorted(path.name for path in out.iterdir()) == ["dac8.spice", "dac8.txt"]
    for path in list(gds.iterdir()) + list(out.iterdir()):
        assert path.stat().st_size > 0, f"{path.name} is empty"


@ARRAYS_GROUP
def test_written_files_follow_the_umask(arrays):
    umask = os.umask(0)
    os.umask(umask)
    expected = 0o666 & ~umask
    modes = {path.name: stat.S_IMODE(path.stat().st_mode) for folder in ("gds", "out")
             for path in (arrays / folder).iterdir()}
    print(f"expected {expected:o}:", ", ".join(f"{name} {mode:o}" for name, mode in sorted(modes.items())))
    assert {name: f"{mode:o}" for name, mode in modes.items() if mode != expected} == {}
