# Ripple transient's measurement

import math

import numpy as np
import pytest

from tamdac.bench import BenchError
from tamdac.ripple_transient import component, standin_hand, worst_level

PERIOD = 1 / 5.12e6
SAMPLES = 1024


def write_readings(path, values, times=None):
    times = np.arange(len(values)) * PERIOD if times is None else times
    np.savetxt(path, np.column_stack([times, values]))
    return path


def sine(amplitude, cycles, offset=0.0, phase=0.3):
    index = np.arange(SAMPLES)
    return offset + amplitude * np.sin(2 * math.pi * cycles * index / SAMPLES + phase)


# Component at the ripple frequency

def test_component_against_hand_value(tmp_path):
    # 3.4 uV at two cycles in the record, on the 2 V output of code 32
    path = write_readings(tmp_path / "readings.txt", sine(3.4e-6, 2, offset=2.0))
    amplitude, mean = component(path, SAMPLES, 2)
    print(f"amplitude {amplitude * 1e6:.6f} uV, mean {mean:.9f} V")
    assert amplitude == pytest.approx(3.4e-6, rel=1e-6)
    assert mean == pytest.approx(2.0, abs=1e-12)


def test_component_ignores_another_frequency(tmp_path):
    path = write_readings(tmp_path / "readings.txt", sine(1e-3, 2) + sine(5e-3, 7))
    amplitude, _ = component(path, SAMPLES, 2)
    assert amplitude == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "uneven", "one column", "nan"])
def test_component_refuses(tmp_path, case):
    path = tmp_path / "readings.txt"
    values = sine(1e-6, 2)
    if case == "garbled":
        path.write_text("0 1.0\n1e-7 1.0.0\n")
    elif case == "short":
        write_readings(path, values[:-1])
    elif case == "uneven":
        times = np.arange(SAMPLES) * PERIOD
        times[500] += PERIOD / 10
        write_readings(path, values, times)
    elif case == "one column":
        np.savetxt(path, values)
    elif case == "nan":
        values[3] = np.nan
        write_readings(path, values)
    with pytest.raises(BenchError) as error:
        component(path, SAMPLES, 2)
    print(f"{case}: {error.value}")


# Worst level of d

@pytest.mark.parametrize("errors, level", [({0: 3.4e-6, 1: 0.56e-6}, 0), ({0: 0.56e-6, 1: 3.4e-6}, 1)])
def test_worst_level_in_both_orders(errors, level):
    assert worst_level(errors) == level


def test_no_difference_fails():
    with pytest.raises(BenchError):
        worst_level({0: 0.0, 1: 0.0})


# Stand-in's hand figure

def test_standin_hand_figure():
    # 190 kOhm times vdd / vdrv plus 1002 ohm of ideal switches on one 119.17 fF unit, read 94.41 ns after closing
    entry = {"vdd": 3.3, "params": {"ripple": 0.05, "fullscale": 2.0}}
    capacitance = 119.17e-15
    window = 0.5 / 5.12e6 - 3.25e-9
    residues = [math.exp(-window / ((190e3 * 3.3 / vdrv + 1002) * capacitance)) for vdrv in (3.35, 3.25)]
    hand = abs(residues[0] - residues[1])
    value = standin_hand(entry, 5.12e6)
    print(f"stand-in {value * 1e6:.4f} uV, hand {hand * 1e6:.4f} uV")
    assert value == pytest.approx(hand, rel=1e-3)
