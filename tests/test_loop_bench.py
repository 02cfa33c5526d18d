# Loop bench and its Monte Carlo report

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tamdac import report
from tamdac.measure import LOOP_FIGURES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def netlist(folder):
    """The committed array schematic with the unit cell, as signoff hands it to the bench."""
    path = Path(folder) / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("dac32", "dac_unit", "dac_dummy")))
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
def test_report_takes_least_median_mean_and_greatest(tmp_path, order):
    for index, value in enumerate(order, 1):
        write_sample(tmp_path, index, 100 + index, inband_gain_db=value, u2_peak=index)
    seeds, values = report.summarize(tmp_path, 3)
    figures = report.table(values)
    print(seeds, figures["inband_gain_db"], figures["u2_peak"])
    assert seeds == [101, 102, 103]
    assert figures["inband_gain_db"] == (31.0, 38.0, 38.0, 45.0)
    assert figures["u2_peak"] == (1, 2, 2, 3)


def test_report_orders_the_values_by_seed(tmp_path):
    for index, seed in enumerate((12, 3, 7), 1):
        write_sample(tmp_path, index, seed, inband_gain_db=float(seed))
    seeds, values = report.summarize(tmp_path, 3)
    assert seeds == [3, 7, 12] and values["inband_gain_db"] == [3.0, 7.0, 12.0]


def test_report_names_the_command_and_the_seeds(tmp_path):
    for index in (1, 2):
        write_sample(tmp_path, index, index)
    seeds, values = report.summarize(tmp_path, 2)
    ranges = report.windows(values, [("inband", "inband_gain_db", "every", 30, 2, "dB")])
    text = report.markdown(seeds, values, ranges, "make mc500", "It ran here.")
    assert "`make mc500`" in text and "seeds were 1 to 2" in text
    assert "| `inband` | least `inband_gain_db` of 2 samples | at least 30 dB | 10 | 10 |" in text


def test_report_labels_each_figure_and_its_unit(tmp_path):
    write_sample(tmp_path, 1, 1, inband_gain_db=31.0)
    write_sample(tmp_path, 2, 2, inband_gain_db=45.0)
    seeds, values = report.summarize(tmp_path, 2)
    ranges = report.windows(values, [("inband", "inband_gain_db", "every", 30, 2, "dB")])
    text = report.markdown(seeds, values, ranges, "make mc500", "It ran here.")

    # read the figure table
    lines = text.splitlines()
    start = lines.index("| Figure | Least | Median | Mean | Greatest | Unit |") + 2
    rows = lines[start:start + len(LOOP_FIGURES)]
    print("\n".join(rows))

    # check the first row in full, then each label and unit
    label, unit = report.ABOUT["inband_gain_db"]
    assert unit == "dB"
    assert rows[0] == f"| {label} | 31 | 38 | 38 | 45 | dB |"
    for row, name in zip(rows, LOOP_FIGURES):
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert (cells[0], cells[-1]) == report.ABOUT[name]


ROWS = [("inband", "inband_gain_db", "every", 30, 3, "dB"),
        ("inband_margin", "below_first_order_db", "mean", 3, 3, "dB")]


@pytest.mark.parametrize("series, least, greatest", [
    # windows 1-3, 2-4 and 3-5: least 30, 31, 31 and mean 4, 5, 6
    ([30.0, 33.0, 31.0, 34.0, 35.0], 30.0, 31.0),
    ([35.0, 34.0, 31.0, 33.0, 30.0], 30.0, 31.0),
])
def test_report_windows_take_each_rows_statistic(series, least, greatest):
    values = {"inband_gain_db": series, "below_first_order_db": [value - 27 for value in series]}
    ranges = {name: (low, high) for name, _, _, _, _, _, low, high in report.windows(values, ROWS)}
    print(ranges)
    assert ranges["inband"] == (least, greatest)
    assert ranges["inband_margin"] == pytest.approx((
        min(sum(values["below_first_order_db"][start:start + 3]) / 3 for start in range(3)),
        max(sum(values["below_first_order_db"][start:start + 3]) / 3 for start in range(3))))
    assert ranges["inband_margin"][0] != ranges["inband_margin"][1]


def test_report_refuses_fewer_samples_than_a_window():
    values = {"inband_gain_db": [31.0, 32.0], "below_first_order_db": [4.0, 5.0]}
    with pytest.raises(report.ReportError, match="2 samples, fewer than one window of 3"):
        report.windows(values, ROWS)


def test_report_reads_the_loop_rows_of_the_project():
    rows = report.loop_rows(ROOT / "signoff" / "dac32.toml", root=ROOT)
    assert rows == [("inband", "inband_gain_db", "every", 30, 40, "dB"),
                    ("inband_margin", "below_first_order_db", "mean", 3, 40, "dB"),
                    ("shaping_order", "shaping_slope_db_dec", "every", 30, 40, "dB/dec")]


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "x"\nfigure = "loop.inband_gain_db"\nmin = 3\nsamples = 40\nstatistic = "sigma"\n', "only a least"),
    ('[[spec]]\nname = "x"\nfigure = "loop.inband_gain_db"\nmax = 3\nsamples = 40\n', "only a least"),
    ('[[spec]]\nname = "x"\nfigure = "loop.no_such_figure"\nmin = 3\nsamples = 40\n', "only a least"),
    ('[[spec]]\nname = "x"\nfigure = "unit.level_mv"\nmax = 2\n', "no row of the loop bench"),
    ('[[spec]\nname = "x"\n', "cannot read"),
    ('include = "missing.toml"\n', "cannot read"),
])
def test_report_refuses_a_bad_configuration(tmp_path, text, message):
    config = tmp_path / "dac32.toml"
    config.write_text(text)
    with pytest.raises(report.ReportError, match=message):
        report.loop_rows(config, root=tmp_path)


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


# The project row inband_margin, which signoff judges by the mean of its samples

def test_signoff_mean_of_inband_margin_equals_the_mean_of_the_printed_values(tmp_path):
    with open(ROOT / "signoff" / "dac32.toml", "rb") as stream:
        row = next(spec for spec in tomllib.load(stream)["spec"] if spec["name"] == "inband_margin")
    assert (row["figure"], row["statistic"], row["samples"]) == ("loop.below_first_order_db", "mean", 40)
    result = subprocess.run(["signoff", "sim", "signoff/dac32.toml", "loop", "--schematic", "--out", str(tmp_path),
                             "-D", "lumped="],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    printed = re.findall(r"^row inband_margin, met on the schematic: (\S+) dB \(at least 3\) at tt, mean of 40 samples$",
                         result.stdout, re.MULTILINE)
    assert len(printed) == 1

    logs = sorted((tmp_path / "spec" / "loop").glob("tt_sample_*/command.log"))
    samples = [report.read_sample(log) for log in logs]
    assert sorted(seed for seed, _ in samples) == list(range(1, 41))
    values = [figures["below_first_order_db"] for _, figures in samples]
    mean = sum(values) / len(values)
    print(f"mean of the 40 printed values {mean:.6f} dB, signoff {printed[0]} dB, "
          f"least {min(values)} dB, greatest {max(values)} dB")
    # signoff prints six significant figures
    assert abs(float(printed[0]) - mean) <= 5e-6
