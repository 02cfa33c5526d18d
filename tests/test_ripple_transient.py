# Ripple transient's measurement

import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tamdac import ripple_transient
from tamdac.bench import BenchError
from tamdac.ripple_transient import STANDIN_UNIT, component, deck_parameter, replaced, standin_hand, worst_level
from tamdac.weights import hand_capacitance

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ripple_transient.sp"
LIMITS = ROOT / "signoff" / "dac32.limits.toml"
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

def deck_value(name):
    """One .param of the transient deck as written, read here rather than by the module."""
    found = re.findall(rf"^\.param {name} = (\S+)$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{DECK.name} has {len(found)} .param {name} lines"
    return found[0]


def unit_capacitance():
    side = float(deck_value("unit_side").removesuffix("u")) * 1e-6
    return hand_capacitance(side, side)


def typical_corner():
    found = [entry for entry in tomllib.loads(LIMITS.read_text())["corner"] if entry["name"] == "tt"]
    assert len(found) == 1, f"{LIMITS.name} has {len(found)} corners named tt"
    return found[0]


def test_standin_hand_figure():
    # 190 kOhm times vdd / vdrv plus 1002 ohm of ideal switches on the kit's unit, read 94.41 ns after closing
    entry = {"vdd": 3.3, "params": {"ripple": 0.05, "fullscale": 2.0}}
    capacitance = unit_capacitance()
    window = 0.5 / 5.12e6 - 3.25e-9
    residues = [math.exp(-window / ((190e3 * 3.3 / vdrv + 1002) * capacitance)) for vdrv in (3.35, 3.25)]
    hand = abs(residues[0] - residues[1])
    value = standin_hand(entry, 5.12e6)
    print(f"unit {capacitance * 1e15:.4f} fF, stand-in {value * 1e6:.6f} uV, hand {hand * 1e6:.6f} uV")
    assert value == pytest.approx(hand, rel=1e-6)


# Whole command on stand-ins

# The stand-in with 95 kOhm plays the extracted cell, so that its row differs from the module's own stand-in.
# At 160 kHz one ripple period is 32 clock periods and the whole command takes about a second.
EXTRACTED_RON = 95e3
FRIPPLE = 160e3
COMMAND = "python -m tamdac.ripple_transient on the stand-in"
RUN = "It ran in the test on a stand-in."
SOURCE = "The extracted cell is the stand-in with 95 kOhm."
ROWS = {"extracted": "`dac_unit`, extracted", "standin": "Stand-in"}
LEVEL = re.compile(r"(\S+) uV \((\S+) dBFS\)")
ROW = re.compile(r"^\| (.+?) \| ([01]) \| (\S+ uV \(\S+ dBFS\)) \| (\S+ uV \(\S+ dBFS\)) \| (\S+) dB \| .+ \|$",
                 re.MULTILINE)


def standin_netlist(folder, name="dac_unit"):
    path = folder / "cells.spice"
    path.write_text(STANDIN_UNIT.format(name=name, ron=EXTRACTED_RON, sample=1e3, capacitance=unit_capacitance()))
    return path


def arguments(netlist, out):
    return ["--netlist", str(netlist), "--out", str(out), "--fripple", str(FRIPPLE), "--source", SOURCE,
            "--command", COMMAND, "--run", RUN, "--started", str(time.time())]


def run_command(folder, netlist):
    """The command as the Makefile runs it, its report written beside the run folder."""
    start = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "tamdac.ripple_transient", *arguments(netlist, folder / "run")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    (folder / "ripple_transient.md").write_text(result.stdout)
    print(f"exit {result.returncode} after {time.monotonic() - start:.1f} s, {len(result.stdout)} characters of "
          f"report\n{result.stderr[-3000:]}", flush=True)
    return result


def levels(cell):
    amplitude, figure = LEVEL.fullmatch(cell).groups()
    return float(amplitude) * 1e-6, float(figure)


def table(report):
    """Quasi-static and transient amplitude and dBFS of each row, and its difference in dB."""
    rows = {}
    for name, _, static, transient, difference in ROW.findall(report):
        assert name not in rows, f"row {name} is there twice"
        rows[name] = {"static": levels(static), "transient": levels(transient), "difference": float(difference)}
    assert sorted(rows) == sorted(ROWS.values()), f"rows {list(rows)} in\n{report}"
    return rows


def transient_floor(path, cycles):
    """Largest amplitude at any bin of the readings but the mean and the ripple's, in V."""
    # A reading that jumps is broadband, so every other bin shows the floor that the ripple's bin carries.
    readings = np.loadtxt(path, ndmin=2)[:, 1]
    spectrum = 2 * abs(np.fft.rfft(readings)) / len(readings)
    return max(value for index, value in enumerate(spectrum) if index not in (0, cycles))


@pytest.fixture(scope="module")
def command_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ripple_command")
    result = run_command(folder, standin_netlist(folder))
    assert result.returncode == 0, result.stderr
    return folder, result.stdout


COMMAND_RUN = pytest.mark.xdist_group("ripple_command")


@COMMAND_RUN
def test_command_reads_the_hand_figure(command_run, monkeypatch):
    folder, report = command_run
    entry = typical_corner()
    fclk = entry["params"]["fclk"]
    cycles = int(deck_value("cycles"))
    rows = table(report)

    # take the module's hand figure of each stand-in
    hands = {"standin": standin_hand(entry, fclk)}
    monkeypatch.setattr(ripple_transient, "STANDIN_RON", EXTRACTED_RON)
    hands["extracted"] = standin_hand(entry, fclk)

    for name, title in ROWS.items():
        static, _ = rows[title]["static"]
        transient, _ = rows[title]["transient"]
        floor = transient_floor(folder / "run" / f"{name}_transient" / "readings.txt", cycles)
        print(f"{name}: hand {hands[name] * 1e6:.2f} uV, quasi-static {static * 1e6:.2f} uV, transient "
              f"{transient * 1e6:.2f} uV, floor {floor * 1e6:.2f} uV")

        # hold the quasi-static reading within 1 dB of hand, as the ripple bench's stand-in is held
        # The deck's 5 ns step leaves the 11 ns plate of 95 kOhm about 0.7 dB low; a 0.2 ns step reads hand.
        assert abs(20 * math.log10(static / hands[name])) < 1.0

        # hold the transient within its own floor
        assert abs(transient - hands[name]) <= floor
        assert floor < hands[name]

    # check the hand figure that the report gives
    printed = re.findall(r"By hand, the first-order residue at the reading gives (\S+) uV", report)
    assert len(printed) == 1
    assert float(printed[0]) * 1e-6 == pytest.approx(hands["standin"], rel=5e-4)


@COMMAND_RUN
def test_command_gives_every_level_below_full_scale(command_run):
    _, report = command_run
    fullscale = typical_corner()["params"]["fullscale"]

    # check every level in uV and dBFS
    found = LEVEL.findall(report)
    print(f"{len(found)} levels against {fullscale:g} V: " + ", ".join(f"{value} uV {db} dBFS" for value, db in found))
    assert len(found) == 5
    for value, db in found:
        assert float(db) < 0
        assert float(db) == pytest.approx(20 * math.log10(float(value) * 1e-6 / fullscale), abs=0.01)

    # check each row's difference and the extracted cell's sentence
    rows = table(report)
    for title, row in rows.items():
        assert row["difference"] == pytest.approx(row["transient"][1] - row["static"][1], abs=0.011), title
    sentence = re.findall(r"The extracted cell reads (\S+) dBFS quasi-statically and (\S+) dBFS in the transient, "
                          r"at least (\d+) dB below the row of (\S+) dBFS", report)
    assert len(sentence) == 1
    static, transient, margin, limit = map(float, sentence[0])
    extracted = rows[ROWS["extracted"]]
    assert static == pytest.approx(extracted["static"][1], abs=0.051)
    assert transient == pytest.approx(extracted["transient"][1], abs=0.051)
    assert limit < 0 and margin == pytest.approx(limit - max(static, transient), abs=0.6)


@COMMAND_RUN
def test_command_gives_the_bus_load_of_the_deck(command_run):
    _, report = command_run
    load = float(deck_value("cbus").removesuffix("f"))
    printed = re.findall(r", or (\S+) fF for each of the 32 cells\.", report)
    print(f"deck {load} fF, report {printed}")
    assert printed == [f"{load:.1f}"]


@COMMAND_RUN
def test_command_names_its_run_and_leaves_its_folders(command_run):
    folder, report = command_run

    # check the command, the run and the source
    assert f"Generated by `{COMMAND}`. {RUN}\n" in report
    assert f"To rerun the comparison, type `{COMMAND}`." in report
    assert f"\n{SOURCE}\n" in report
    minutes = re.findall(r"The whole target took (\d+) min in the run above\.", report)
    assert minutes in (["0"], ["1"])
    for section in ("## Results", "## Setup", "## Rerunning"):
        assert f"\n{section}\n" in report

    # check each run folder
    for name in ROWS:
        for run, files in (("static", ("run.sp", "run.log")), ("transient", ("run.sp", "run.log", "readings.txt"))):
            for file in files:
                path = folder / "run" / f"{name}_{run}" / file
                print(f"{path.relative_to(folder)}: {path.stat().st_size} bytes")
                assert path.stat().st_size > 0
    assert (folder / "ripple_transient.md").read_text() == report


# Refusals

@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("no dac_unit", "holds no dac_unit subcircuit"),
])
def test_command_on_a_bad_netlist_fails(tmp_path, case, message):
    netlist = tmp_path / "cells.spice" if case == "missing" else standin_netlist(tmp_path, name="standin_unit")
    result = run_command(tmp_path, netlist)
    assert result.returncode == 1
    assert result.stderr.startswith("ripple-transient: ") and message in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == "" and not (tmp_path / "run").exists()


@pytest.mark.parametrize("name", ["level", "cycles"])
def test_deck_without_its_parameter_line_fails(tmp_path, monkeypatch, capsys, name):
    message = f"no single .param {name} line"

    # read and change the committed deck
    text = DECK.read_text()
    assert deck_parameter("cycles", r"(\d+)") == int(deck_value("cycles"))
    assert replaced(text, "level", 0).count("\n.param level = 0\n") == 1
    edited = re.sub(rf"^\.param {name} = .*\n", "", text, flags=re.MULTILINE)
    assert edited != text
    with pytest.raises(BenchError, match=re.escape(message)):
        replaced(edited, name, 0)

    # run the command on the edited deck
    deck = tmp_path / DECK.name
    deck.write_text(edited)
    monkeypatch.setattr(ripple_transient, "TRANSIENT", deck)
    with pytest.raises(BenchError, match=re.escape(message)):
        deck_parameter(name, r"(\d+)")
    code = ripple_transient.main(arguments(standin_netlist(tmp_path), tmp_path / "run"))
    output, errors = capsys.readouterr()
    print(f"{name}: exit {code}\n{errors}")
    assert code == 1 and message in errors
    assert output == ""
