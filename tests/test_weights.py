# Element weights from the array netlist

import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from tamdac.weights import (Capacitor, WeightError, element_weights, hand_capacitance, measure_capacitance,
                            read_capacitors, read_currents)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNIT = 8.86e-6
CASE_UNIT = 8.9e-6
UNIT_SIGMA = 0.01 / 8.86


def array_netlist(count, unit_first=False):
    """A dac32 of `count` dac_unit instances, one per element, beside the project's unit schematic."""
    ports = " ".join(f"d[{k}]" for k in range(count))
    rows = ["* dac32", f".subckt dac32 {ports} phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss"]
    rows += [f"xe{k} d[{k}] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss dac_unit" for k in range(count)]
    rows.append(".ends")
    array = "\n".join(rows) + "\n"
    unit = (ROOT / "cells" / "dac_unit.spice").read_text()
    return unit + array if unit_first else array + unit


def write_array(folder, count=32, unit_first=False):
    path = Path(folder) / f"dac32_{count}.spice"
    path.write_text(array_netlist(count, unit_first))
    return path


def mismatch_header(folder, seed):
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text((CASES / "weights_header_mismatch.spice").read_text() + f".option seed={seed}\n")
    return path


# Reader

@pytest.mark.parametrize("unit_first", [False, True])
def test_reader_on_the_array(tmp_path, unit_first):
    capacitors = read_capacitors(write_array(tmp_path, unit_first=unit_first))
    print(f"{len(capacitors)} capacitors, first {capacitors[0]}, last {capacitors[-1]}")
    assert len(capacitors) == 64
    assert [(item.element, item.side) for item in capacitors] == [(k, s) for k in range(32) for s in "pn"]
    assert capacitors[11].path == "xe5.xcn"
    assert all(item.w == UNIT and item.l == UNIT and item.m == 1.0 for item in capacitors)


def test_reader_takes_keywords_continuations_and_dummies():
    capacitors = read_capacitors(CASES / "weights_dac8.spice", cell="DAC8")
    print("read", ", ".join(f"{item.path} {item.element}{item.side}" for item in capacitors))
    assert [item.path for item in capacitors[:2]] == ["xe3.xcp", "xe3.xcn"]
    expected = [(element, side) for element in range(8) for side in "np"]
    assert sorted((item.element, item.side) for item in capacitors) == expected
    assert capacitors[3].w == CASE_UNIT and capacitors[3].l == CASE_UNIT and capacitors[3].m == 1.0
    wide = capacitors[-1]
    assert (wide.element, wide.side, wide.w, wide.l, wide.m) == (7, "n", 10e-6, 9e-6, 2.0)


def test_reader_takes_the_element_from_the_top_port():
    capacitors = read_capacitors(CASES / "weights_dac16.spice", cell="dac16")
    elements = {item.path: item.element for item in capacitors}
    print(", ".join(f"{path} on element {elements[path]}" for path in ("xlow.xe0.xcp", "xhigh.xe0.xcp")))
    assert elements["xlow.xe0.xcp"] == 0
    assert elements["xhigh.xe0.xcp"] == 15
    assert elements["xhigh.xe7.xcn"] == 8


@pytest.mark.parametrize("count", [8, 16, 32])
def test_reader_takes_every_element_count(tmp_path, count):
    capacitors = read_capacitors(write_array(tmp_path, count))
    print(f"{count} elements: {len(capacitors)} capacitors")
    assert len(capacitors) == 2 * count


@pytest.mark.parametrize("count", [7, 9, 15, 17, 31, 33])
def test_reader_refuses_other_element_counts(tmp_path, count):
    print(f"{count} elements must fail")
    with pytest.raises(WeightError, match="element ports"):
        read_capacitors(write_array(tmp_path, count))


GARBLED = [
    ("weights_missing_cap.spice", "element 3 has 0 capacitors on side n"),
    ("weights_repeated_cap.spice", r"element 5 has 2 capacitors on side p \(xe5.xcp, xe5.xcp2\)"),
    ("weights_missing_subckt.spice", "subcircuit unit is not defined"),
    ("weights_garbled_value.spice", "garbled value '8.9q'"),
    ("weights_third_net.spice", "top plate of xe2.xcn is on vss"),
    ("weights_garbled_line.spice", "garbled line"),
    ("weights_flat.spice", "a flat netlist needs the array's schematic"),
    ("weights_empty.spice", "is empty"),
    ("weights_absent.spice", "cannot read"),
    ("weights_include.spice", "not followed"),
    ("weights_no_ends.spice", "unit has no .ends"),
    ("weights_stray_continuation.spice", "nothing to continue"),
]


@pytest.mark.parametrize("name, message", GARBLED)
def test_reader_refuses_garbled_input(name, message):
    with pytest.raises(WeightError, match=message) as caught:
        read_capacitors(CASES / name, cell="dac8")
    print(f"{name}: {caught.value}")


@pytest.mark.parametrize("cell, message", [
    ("short_instance", "xe7 has 3 nodes, unit has 4 pins"),
    ("recursive", "loop_unit instantiates itself"),
    ("with_parameters", "parameters on xe0"),
    ("no_bus", "no port topn"),
])
def test_reader_refuses_wrong_wiring(cell, message):
    with pytest.raises(WeightError, match=message) as caught:
        read_capacitors(CASES / "weights_wiring.spice", cell=cell)
    print(f"{cell}: {caught.value}")


# Extracted arrays

SCHEMATIC8 = [ROOT / "cells" / "dac8.spice", ROOT / "cells" / "dac_unit.spice"]


def placed_elements(path=ROOT / "cells" / "dac8.spice"):
    return {instance: int(element) for instance, element
            in re.findall(r"^(xr\d+c\d+) d\[(\d+)\]", path.read_text(), re.MULTILINE)}


def test_reader_takes_an_extracted_array_through_its_schematic():
    capacitors = read_capacitors(CASES / "weights_extracted_dac8.spice", cell="dac8", schematic=SCHEMATIC8)
    placed = placed_elements()
    text = (CASES / "weights_extracted_dac8.spice").read_text()
    print(f"{len(capacitors)} capacitors, the dummies left out")
    assert len(capacitors) == 16
    for item in capacitors:
        line = next(line for line in text.splitlines() if line.split()[0].lower() == item.path)
        instance = re.search(r"(xr\d+c\d+)_bot([pn])", line)
        assert item.element == placed[instance.group(1)] and item.side == instance.group(2), line


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xr1c1_botp__a_100_200t3", "xr9c9_botp"), "xr9c9, which the schematic"),
    (lambda text: text.replace("topp__label16xt0 xr1c1_botp", "topp__label16xt0 xr1c1_botn"),
     "joins topp__label16xt0 to the n bottom plate of xr1c1"),
    (lambda text: text.replace("topn__label17xt0 xr1c1_botn", "vdrv__label17xt0 xr1c1_botn"),
     "not on a top-plate bus and the bottom plate of a unit"),
    (lambda text: "\n".join(line for line in text.splitlines() if "xr1c2_botn cap_cmim" not in line) + "\n",
     "element 4 has 0 capacitors on side n"),
    (lambda text: text.replace("xr1c2_botn cap_cmim l=8.86u w=8.86u", "xr1c2_botn cap_cmim l=8.86u"),
     "needs two nodes, w and l"),
])
def test_reader_refuses_a_bad_extracted_array(tmp_path, change, message):
    path = tmp_path / "extracted.spice"
    path.write_text(change((CASES / "weights_extracted_dac8.spice").read_text()))
    with pytest.raises(WeightError, match=message) as caught:
        read_capacitors(path, cell="dac8", schematic=SCHEMATIC8)
    print(caught.value)


def test_reader_refuses_a_schematic_without_the_unit():
    with pytest.raises(WeightError, match="has no unit with a d pin"):
        read_capacitors(CASES / "weights_extracted_dac8.spice", cell="dac8", schematic=SCHEMATIC8[:1])


def test_reader_refuses_a_missing_cell():
    with pytest.raises(WeightError, match="no subcircuit dac32") as caught:
        read_capacitors(CASES / "weights_dac8.spice")
    print(caught.value)


# Measurement

def test_capacitance_matches_hand_calculation(tmp_path):
    capacitor = Capacitor(0, "p", "xe0.xcp", UNIT, UNIT)
    (measured,) = measure_capacitance([capacitor], CASES / "weights_header_typ.spice", tmp_path)
    hand = hand_capacitance(UNIT, UNIT)
    print(f"8.86 um cap_cmim at cap_typ: ngspice {measured * 1e15:.4f} fF, hand {hand * 1e15:.4f} fF")
    assert abs(measured / hand - 1) < 1e-3


def test_measurement_keeps_size_and_multiplier(tmp_path):
    capacitors = read_capacitors(CASES / "weights_dac8.spice", cell="dac8")
    capacitance = measure_capacitance(capacitors, CASES / "weights_header_typ.spice", tmp_path)
    unit, wide = capacitance[0], capacitance[-1]
    print(f"8.9 um unit {unit * 1e15:.4f} fF, two 10 um by 9 um in parallel {wide * 1e15:.4f} fF")
    assert math.isclose(unit, hand_capacitance(CASE_UNIT, CASE_UNIT), rel_tol=1e-3)
    assert math.isclose(wide, 2 * hand_capacitance(10e-6, 9e-6), rel_tol=1e-3)


# The tests that read the sampled weights go to one worker
WEIGHT_SAMPLES = pytest.mark.xdist_group("weight_samples")


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    folder = tmp_path_factory.mktemp("samples")
    capacitors = read_capacitors(write_array(folder))
    runs = {}
    for name, seed in [("first", 1), ("second", 2), ("repeat", 1)]:
        start = time.perf_counter()
        capacitance = measure_capacitance(capacitors, mismatch_header(folder, seed), folder / name)
        print(f"seed {seed}: {len(capacitance)} capacitors measured in {time.perf_counter() - start:.2f} s")
        runs[name] = (np.array(capacitance), element_weights(capacitors, capacitance))
    return runs


@WEIGHT_SAMPLES
def test_seeds_give_different_weights(samples):
    first, second = samples["first"][1], samples["second"][1]
    print(f"weight 0: seed 1 {first[0]:.6e} F, seed 2 {second[0]:.6e} F")
    assert first.shape == (32,)
    assert np.all(first != second)


@WEIGHT_SAMPLES
def test_equal_seeds_give_equal_weights(samples):
    print("seed 1 twice: weights equal")
    assert np.array_equal(samples["first"][1], samples["repeat"][1])


@WEIGHT_SAMPLES
def test_spread_follows_the_mismatch_model(samples):
    capacitance = samples["first"][0]
    spread = capacitance.std(ddof=1) / capacitance.mean()
    print(f"spread over 64 capacitors {100 * spread:.4f} %, model {100 * UNIT_SIGMA:.4f} %")
    assert UNIT_SIGMA / 2 < spread < 2 * UNIT_SIGMA


def test_failed_run_is_an_error(tmp_path):
    capacitor = Capacitor(0, "p", "xe0.xcp", UNIT, UNIT)
    with pytest.raises(WeightError, match="ngspice") as caught:
        measure_capacitance([capacitor], CASES / "weights_header_missing_lib.spice", tmp_path)
    print(str(caught.value).splitlines()[0])


def test_negative_capacitance_is_an_error(tmp_path):
    capacitor = Capacitor(0, "p", "xe0.xcp", UNIT, UNIT)
    with pytest.raises(WeightError, match="finite and positive") as caught:
        measure_capacitance([capacitor], CASES / "weights_header_negative.spice", tmp_path)
    print(caught.value)


def test_missing_header_is_an_error(tmp_path):
    capacitor = Capacitor(0, "p", "xe0.xcp", UNIT, UNIT)
    with pytest.raises(WeightError, match="no header"):
        measure_capacitance([capacitor], CASES / "weights_header_absent.spice", tmp_path)
    print("missing header refused")


OUTPUT = "imag(i(vsense0)) = 7.5e-07\nimag(i(vsense1)) = 7.6e-07\n"


@pytest.mark.parametrize("output, message", [
    (OUTPUT, None),
    ("imag(i(vsense0)) = 7.5e-07\n", "printed 1 of 2"),
    ("", "printed 0 of 2"),
    (OUTPUT + "imag(i(vsense1)) = 7.6e-07\n", "twice"),
    (OUTPUT.replace("7.6e-07", "nan"), "finite and positive"),
    (OUTPUT.replace("7.6e-07", "-7.6e-07"), "finite and positive"),
    (OUTPUT.replace("7.6e-07", "0"), "finite and positive"),
    (OUTPUT.replace("7.6e-07", "7.6e-0x"), "garbled current"),
    (OUTPUT + "Error: unknown subckt\n", "reported an error"),
])
def test_output_reader(output, message):
    print(f"output {output!r}: {message or 'two currents'}")
    if message is None:
        assert read_currents(output, 2) == [7.5e-07, 7.6e-07]
    else:
        with pytest.raises(WeightError, match=message):
            read_currents(output, 2)


# Weights

def test_weights_sum_both_sides_in_element_order():
    capacitors = [Capacitor(1, "n", "b", UNIT, UNIT), Capacitor(0, "p", "a", UNIT, UNIT),
                  Capacitor(1, "p", "c", UNIT, UNIT), Capacitor(0, "n", "d", UNIT, UNIT)]
    weights = element_weights(capacitors, [1.0, 2.0, 4.0, 8.0])
    print(f"weights {weights}")
    assert list(weights) == [10.0, 5.0]
    with pytest.raises(WeightError):
        element_weights(capacitors, [1.0, 2.0, 4.0])
    with pytest.raises(WeightError):
        element_weights(capacitors[:3], [1.0, 2.0, 4.0])


# Hand calculation

def test_hand_capacitance():
    hand = hand_capacitance(UNIT, UNIT)
    expected = 1.5e-15 * 8.86 * 8.86 + 40e-18 * 2 * (8.86 + 8.86)
    print(f"hand {hand * 1e15:.4f} fF against {expected * 1e15:.4f} fF from the kit's numbers as read today")
    assert math.isclose(hand, expected, rel_tol=1e-12)


def test_hand_capacitance_needs_the_kit(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("empty kit folder")
    with pytest.raises(WeightError, match="is not installed"):
        hand_capacitance(UNIT, UNIT)

    # drop the edge capacitance from a stand-in kit
    models.mkdir(parents=True)
    print(f"stand-in kit at {tmp_path}")
    (models / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea)\n"
                                               ".subckt cap_cmim PLUS MINUS\n.param sf=1E-6\n.ends\n")
    (models / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n")
    with pytest.raises(WeightError, match="CJSW"):
        hand_capacitance(UNIT, UNIT)
