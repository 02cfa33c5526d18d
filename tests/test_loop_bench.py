# Loop bench and its Monte Carlo report

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tamdac import report
from tamdac.measure import LOOP_FIGURES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def netlist(folder):
    """The committed array schematic with the unit cell, as signoff hands it to the bench."""
    path = Path(folder) / "cells.spice"
    path.write_text((ROOT / "cells" / "dac32.spice").read_text() + (ROOT / "cells" / "dac_unit.spice").read_text())
    return path


def header(folder, case="weights_header_mismatch.spice", seed=11):
    path = Path(folder) / "header.spice"
    path.write_text((CASES / case).read_text() + f".option seed={seed}\n")
    return path


def bench(folder, netlist_path, header_path, seed="11"):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist_path), SIGNOFF_HEADER=str(header_path),
                       SIGNOFF_DIR=str(folder), SIGNOFF_SEED=seed, SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, "-m", "tamdac.measure", "loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# Bench

def test_bench_prints_every_figure(tmp_path):
    result = bench(tmp_path, netlist(tmp_path), header(tmp_path))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert list(printed) == list(LOOP_FIGURES)
    assert float(printed["inband_gain_db"]) > 30
    assert float(printed["shaping_slope_db_dec"]) > 30
    assert (tmp_path / "weights.txt").is_file()


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "tamdac.measure", "loop"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0 and "SIGNOFF_NETLIST is not set" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("old, new, message", [
    (r"XCN topn botn cap_cmim\b", "XCN topn botn cap_cmim_x", "not defined"),
    (r"^XCN topn botn cap_cmim .*\n", "", "capacitors on side n"),
])
def test_bench_on_a_bad_netlist_fails(tmp_path, old, new, message):
    path = tmp_path / "cells.spice"
    text = netlist(tmp_path).read_text()
    changed = re.sub(old, new, text, flags=re.MULTILINE)
    assert changed != text, f"{old!r} is not in the netlist"
    path.write_text(changed)
    result = bench(tmp_path, path, header(tmp_path))
    print(result.stderr)
    assert result.returncode != 0 and message in result.stderr
    assert " = " not in result.stdout


def test_bench_with_a_failed_ngspice_run_fails(tmp_path):
    result = bench(tmp_path, netlist(tmp_path), header(tmp_path, "weights_header_missing_lib.spice"))
    print(result.stderr[-600:])
    assert result.returncode != 0 and "ngspice" in result.stderr
    assert " = " not in result.stdout


# Report

def write_sample(folder, index, seed, **changes):
    figures = {name: 10.0 for name in LOOP_FIGURES}
    figures.update(changes)
    log = Path(folder) / f"tt_sample_{index}" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"loop: corner tt, seed {seed}\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return log


@pytest.mark.parametrize("order", [(31.0, 45.0, 38.0), (45.0, 38.0, 31.0)])
def test_report_takes_least_median_and_greatest(tmp_path, order):
    for index, value in enumerate(order, 1):
        write_sample(tmp_path, index, 100 + index, inband_gain_db=value, u2_peak=index)
    seeds, table = report.summarize(tmp_path, 3)
    print(seeds, table["inband_gain_db"], table["u2_peak"])
    assert seeds == [101, 102, 103]
    assert table["inband_gain_db"] == (31.0, 38.0, 45.0)
    assert table["u2_peak"] == (1, 2, 3)


def test_report_names_the_command_and_the_seeds(tmp_path):
    for index in (1, 2):
        write_sample(tmp_path, index, index)
    seeds, table = report.summarize(tmp_path, 2)
    text = report.markdown(seeds, table, "make mc500", "It ran here.")
    assert "`make mc500`" in text and "seeds were 1 to 2" in text


@pytest.mark.parametrize("fault, message", [
    ("missing", "no inband_gain_db"),
    ("garbled", "garbled value"),
    ("twice", "printed twice"),
    ("seed", "one line naming the seed"),
    ("same seed", "seed is used twice"),
    ("count", "2 sample logs, expected 3"),
])
def test_report_refuses_a_bad_run(tmp_path, fault, message):
    write_sample(tmp_path, 1, 1)
    log = write_sample(tmp_path, 2, 1 if fault == "same seed" else 2)
    text = log.read_text()
    if fault == "missing":
        text = text.replace("inband_gain_db = 10.0\n", "")
    elif fault == "garbled":
        text = text.replace("inband_gain_db = 10.0", "inband_gain_db = 1O.0")
    elif fault == "twice":
        text += "inband_gain_db = 12.0\n"
    elif fault == "seed":
        text = text.replace("seed 2", "seed")
    log.write_text(text)
    samples = 3 if fault == "count" else 2
    with pytest.raises(report.ReportError, match=message):
        report.summarize(tmp_path, samples)
