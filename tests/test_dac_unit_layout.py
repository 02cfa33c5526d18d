# Unit-cell layout generator

import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tamdac.compiler import UNIT_HEIGHT, UNIT_WIDTH

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "cells" / "dac_unit.py"
PORTS = {
    "d": (30, 25), "phi1": (50, 25), "phi2": (50, 25), "inp": (50, 25), "inn": (50, 25),
    "vrefp": (50, 25), "vrefn": (50, 25), "vdrv": (50, 25), "vss": (50, 25),
    "topp": (126, 25), "topn": (126, 25),
}


def generate(out, **sizes):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    # The PDK's PCell loader writes fixed file names into TMPDIR, so each run gets its own.
    scratch = Path(out).parent / "scratch"
    scratch.mkdir(exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(scratch))
    command = [klayout, "-zz", "-r", str(GENERATOR), "-rd", f"out={out}"]
    for key, value in sizes.items():
        command += ["-rd", f"{key}={value}"]
    print("running", " ".join(command[3:]))
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)


# The tests that read the default cell go to one worker
DEFAULT_CELL = pytest.mark.xdist_group("default_cell")


@pytest.fixture(scope="module")
def default_cell(tmp_path_factory):
    out = tmp_path_factory.mktemp("unit") / "dac_unit.gds"
    result = generate(out)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


@DEFAULT_CELL
def test_default_cell_size(default_cell):
    top = default_cell.top_cell()
    assert top.name == "dac_unit"
    box = top.dbbox()
    print(f"dac_unit is {box.width():.3f} um by {box.height():.3f} um")
    assert box.width() == pytest.approx(UNIT_WIDTH, abs=0.001)
    assert box.height() == pytest.approx(UNIT_HEIGHT, abs=0.001)


@DEFAULT_CELL
def test_every_port_labelled_on_metal_in_top_cell(default_cell):
    top = default_cell.top_cell()
    found = {}
    for (layer, datatype) in set(PORTS.values()):
        index = default_cell.find_layer(layer, datatype)
        assert index is not None, f"no label layer {layer}/{datatype}"
        drawing = default_cell.find_layer(layer, 0)
        metal = db.Region(top.begin_shapes_rec(drawing))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0, \
                    f"label {shape.text.string} is not on metal {layer}/0"
                found[shape.text.string] = (layer, datatype)
    assert found == PORTS


@DEFAULT_CELL
def test_two_capacitors_side_by_side(default_cell):
    top = default_cell.top_cell()
    mim = db.Region(top.begin_shapes_rec(default_cell.find_layer(36, 0))).merged()
    boxes = sorted((polygon.bbox() for polygon in mim.each()), key=lambda box: box.left)
    assert len(boxes) == 2
    for box in boxes:
        assert box.width() * default_cell.dbu == pytest.approx(8.86)
        assert box.height() * default_cell.dbu == pytest.approx(8.86)
    assert boxes[0].bottom == boxes[1].bottom


@DEFAULT_CELL
def test_rotated_copy_has_same_outline(default_cell):
    top = default_cell.top_cell()
    box = top.bbox()
    turned = box.transformed(db.Trans(db.Trans.R180, box.right + box.left, box.top + box.bottom))
    assert turned == box


@pytest.mark.parametrize("sizes, rule", [
    ({"cap_w": 1.13}, "MIM.a"),
    ({"cap_l": 1.0}, "MIM.a"),
    ({"cap_w": 1.14, "cap_l": 1.14}, "MIM.f"),
    ({"switch_wn": 0.29}, "nmosHV_minW = 0.3 um"),
    ({"switch_wp": 0.03}, "pmosHV_minW = 0.3 um"),
    ({"switch_ln": 0.44}, "Gat.a3"),
    ({"switch_lp": 0.39}, "Gat.a4"),
    ({"cap_w": 75, "cap_l": 75.01}, "MIM.g"),
    ({"cap_w": 1e4}, "MIM.g"),
    ({"switch_wn": 10.01}, "nmosHV_maxW = 10 um"),
    ({"switch_wn": 1e3}, "nmosHV_maxW = 10 um"),
    ({"switch_wp": 10.01}, "pmosHV_maxW = 10 um"),
    ({"switch_ln": 10.01}, "nmosHV_maxL = 10 um"),
    ({"switch_lp": 10.01}, "pmosHV_maxL = 10 um"),
    ({"cap_w": "9um"}, "not a number"),
    ({"switch_wn": "abc"}, "not a number"),
    ({"switch_lp": "nan"}, "not a finite number"),
])
def test_refusal_names_rule_and_leaves_no_gds(tmp_path, sizes, rule):
    out = tmp_path / "dac_unit.gds"
    out.write_bytes(b"stale")
    result = generate(out, **sizes)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert rule in result.stderr
    assert not out.exists()
    assert [path.name for path in tmp_path.iterdir()] == ["scratch"]


def test_just_inside_minimum_is_drawn(tmp_path):
    out = tmp_path / "dac_unit.gds"
    result = generate(out, cap_w=1.14, cap_l=1.15, switch_wn=0.3, switch_ln=0.45)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 0


def test_just_inside_every_maximum_is_drawn(tmp_path):
    out = tmp_path / "dac_unit.gds"
    result = generate(out, cap_w=75, cap_l=75, switch_wn=10, switch_wp=10, switch_ln=10, switch_lp=10)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    mim = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(36, 0))).merged()
    assert [box.area() * layout.dbu ** 2 for box in (p.bbox() for p in mim.each())] == [5625.0, 5625.0]


def kit_params():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    return json.loads(path.read_text())


def test_bounds_come_from_the_technology_file(tmp_path):
    kit = kit_params()
    kit["techParams"]["nmosHV_maxW"] = "5u"
    tech = tmp_path / "tech.json"
    tech.write_text(json.dumps(kit))
    result = generate(tmp_path / "dac_unit.gds", tech=tech, switch_wn=5.01)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "nmosHV_maxW = 5 um" in result.stderr


def without_mim_g(kit):
    del kit["techParams"]["Mim_g"]
    return json.dumps(kit)


def garbled_value(kit):
    kit["techParams"]["pmosHV_minL"] = "fouru"
    return json.dumps(kit)


@pytest.mark.parametrize("make, message", [
    (None, "cannot read the kit's technology parameters"),
    (lambda kit: json.dumps(kit)[:200], "no readable techParams"),
    (lambda kit: json.dumps({"Layers": kit["Layers"]}), "no readable techParams"),
    (without_mim_g, "no positive number for Mim_g"),
    (garbled_value, "no positive number for pmosHV_minL"),
], ids=["missing", "truncated", "no_params", "no_mim_g", "garbled_value"])
def test_bad_technology_file_is_refused(tmp_path, make, message):
    tech = tmp_path / "tech.json"
    if make:
        tech.write_text(make(kit_params()))
    out = tmp_path / "dac_unit.gds"
    result = generate(out, tech=tech)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()
