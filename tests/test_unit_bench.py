# Unit-cell bench measurements on ideal stand-in cells

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dac_unit.sp"
CORNER = ".param vdd=3.3 vcm=1.65 vrefp=2.65 vrefn=0.65 fclk=5.12e6 fband=20e3 fullscale=2.0\n"
CAPACITANCE = 120e-15
BAND = 2e-3
HOLD_NS = 10 * 0.5 / 5.12e6 * 1e9
LIMIT_NS = 47.0

STANDIN = """
.subckt dac_unit d phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
Ba a vss V = v(phi2,vss) * v(d,vss) / 3.3
Bb b vss V = v(phi2,vss) * (3.3 - v(d,vss)) / 3.3
S1 botp inp phi1 vss ideal
S2 botp {high_p} a vss ideal
S3 botp {low_p} b vss ideal
S4 botn inn phi1 vss ideal
S5 botn vrefn a vss ideal
S6 botn vrefp b vss ideal
CP topp botp {capacitance}
CN topn botn {capacitance}
.model ideal sw vt=1.65 vh=0 ron={ron} roff=1e15
.ends
"""


def standin(ron, swapped=False):
    high, low = ("vrefn", "vrefp") if swapped else ("vrefp", "vrefn")
    return STANDIN.format(high_p=high, low_p=low, capacitance=CAPACITANCE, ron=ron)


def run_bench(tmp_path, cell):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "unit.sp"
    deck.write_text(title + "\n" + CORNER + cell + body)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower() + result.stderr.lower():
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")

    # read one level and one settling time for each plate and phase
    figures = []
    heading = None
    for line in result.stdout.splitlines():
        if match := re.match(r"cycle (\d+) phase (\d) bot([pn])$", line.strip()):
            heading = match.groups()
            figures.append({"cycle": int(heading[0]), "phase": int(heading[1]), "plate": heading[2]})
        elif match := re.match(r"(level_mv|settle_ns) = (\S+)$", line.strip()):
            if heading is None:
                raise RuntimeError(f"figure before any heading: {line}")
            figures[-1][match.group(1)] = float(match.group(2))
    if len(figures) != 16 or any(len(item) != 5 for item in figures):
        raise RuntimeError(f"expected 16 complete figures, read {figures}")
    return figures


def full_steps(figures):
    # cycles 2 and 4 step both plates by 2 V in both phases
    return [item for item in figures if item["cycle"] in (2, 4)]


def ron_for(settle_ns):
    return settle_ns * 1e-9 / (CAPACITANCE * math.log(2.0 / BAND))


def test_settling_matches_hand_calculation(tmp_path):
    ron = 20e3
    expected = ron * CAPACITANCE * math.log(2.0 / BAND) * 1e9
    figures = run_bench(tmp_path, standin(ron))
    for item in full_steps(figures):
        print(item)
        assert item["settle_ns"] == pytest.approx(expected, abs=0.1)
        assert item["level_mv"] < 1e-3


def test_settling_just_past_limit_reads_above_it(tmp_path):
    figures = run_bench(tmp_path, standin(ron_for(LIMIT_NS + 0.5)))
    worst = max(item["settle_ns"] for item in figures)
    print(f"worst settle_ns {worst:.3f}")
    assert LIMIT_NS < worst < LIMIT_NS + 1.0


def test_settling_just_inside_limit_reads_below_it(tmp_path):
    figures = run_bench(tmp_path, standin(ron_for(LIMIT_NS - 0.5)))
    worst = max(item["settle_ns"] for item in figures)
    print(f"worst settle_ns {worst:.3f}")
    assert LIMIT_NS - 1.0 < worst < LIMIT_NS


def test_open_switch_reads_hold_length(tmp_path):
    figures = run_bench(tmp_path, standin(1e12))
    stuck = [item for item in figures if item["settle_ns"] == pytest.approx(HOLD_NS, abs=0.01)]
    print(f"{len(stuck)} of {len(figures)} transitions read the hold length")
    assert len(stuck) >= 8


def test_swapped_reference_fails_level(tmp_path):
    figures = run_bench(tmp_path, standin(20e3, swapped=True))
    wrong = [item for item in figures if item["plate"] == "p" and item["phase"] == 2]
    print([item["level_mv"] for item in wrong])
    assert all(item["level_mv"] == pytest.approx(2000, abs=1) for item in wrong)
    assert all(item["settle_ns"] == pytest.approx(HOLD_NS, abs=0.01) for item in wrong)
    assert all(item["level_mv"] < 1e-3 for item in figures if item["plate"] == "n")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, "")
