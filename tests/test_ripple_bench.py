# Ripple bench and its post script

import math
import re
import time

import pytest
from scipy.optimize import brentq

import decks
from decks import ROOT, run_deck, schematic
from tamdac.ripple import code_errors, dbfs
from tamdac.ripple_transient import STANDIN_UNIT
from tamdac.weights import hand_capacitance

DECK = ROOT / "benches" / "ripple.sp"
CASES = ROOT / "tests" / "cases"
FULLSCALE = 2.0
RIPPLE = 0.05
LIMIT_DBFS = -60.0
CODES = (0, 32)
READINGS = tuple(f"{side}_{code}" for code in CODES for side in ("plus", "minus"))
FIGURES = READINGS + ("fullscale_v",)

# The reading is taken where the top-plate edge starts, half an edge before the switch opens, and the phase-2
# switches close at the middle of their edge.
WINDOW = 0.5 / 5.12e6 - 2e-9 - 1e-9 - 0.25e-9

# The phase-2 and selection switches and the bench's top-plate switch, shared by the 32 plates of a side, add to
# each plate's resistor.
SERIES = 1e3 + 1 + 32 * 1


# Deck assembly

def unit_capacitance():
    found = re.findall(r"^\.param\s+unit_side\s*=\s*(\d+(?:\.\d+)?)u\s*$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{DECK.name} has {len(found)} unit_side lines"
    side = float(found[0]) * 1e-6
    return hand_capacitance(side, side)


def standin(ron, sample=1e3):
    ports = " ".join(f"d[{k}]" for k in range(32))
    rows = [STANDIN_UNIT.format(name="standin_unit", capacitance=unit_capacitance(), ron=ron, sample=sample),
            f".subckt dac32 {ports} phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss"]
    rows += [f"x{k} d[{k}] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss standin_unit" for k in range(32)]
    rows.append(".ends")
    return "\n".join(rows) + "\n"


def replaced(text, pattern, replacement):
    line = re.compile(pattern, re.MULTILINE)
    assert len(line.findall(text)) == 1, f"the deck no longer has one line matching {pattern!r}"
    return line.sub(replacement, text)


def with_periods(text, periods):
    return replaced(text, r"^\.param periods = 2$", f".param periods = {periods}")


def with_step_limit(text, limit):
    return replaced(text, r"^\.tran 5n \{tstop\} 0 5n$", f".tran 5n {{tstop}} 0 {limit}")


def run_bench(folder, cell, change=lambda text: text):
    """One run of the deck at tt, its log written as signoff writes run.log, its raw figures and its run time."""
    start = time.monotonic()
    figures = run_deck(folder, change(DECK.read_text()), cell, FIGURES)
    seconds = time.monotonic() - start
    print(", ".join(f"{name} {figures[name]:.12g}" for name in READINGS), flush=True)
    return dict(figures, seconds=seconds)


def post(folder, log=None, drop=()):
    """The post script as signoff runs it after the deck, on the run's log or on the given one."""
    if log is None:
        log = (folder / "run.log").read_text()
    return decks.run_post(folder, "tamdac.ripple", log, sizing=False, drop=drop)


def bench_figure(folder):
    """The figure of the post script and the worst code it names."""
    result = post(folder)
    value = post_figure(result)
    worst = re.findall(r"^ripple: worst at code (\d+),", result.stdout, re.MULTILINE)
    assert len(worst) == 1, result.stdout
    return value, int(worst[0])


# Hand figures of the stand-in

def residue(ron, vdrv):
    """Share of a plate's step still missing at the reading, for a first-order plate."""
    constant = (ron * 3.3 / vdrv + SERIES) * unit_capacitance()
    return math.exp(-WINDOW / constant)


def hand_errors(ron):
    """Half the difference between the supplies at each code."""
    edge = abs(residue(ron, 3.3 + RIPPLE) - residue(ron, 3.3 - RIPPLE)) * FULLSCALE / 2
    return {0: edge, 32: edge}


def ron_for(target_dbfs):
    return brentq(lambda ron: dbfs(hand_errors(ron)[32], FULLSCALE) - target_dbfs, 50e3, 300e3)


# Stand-in arrays of ideal switches

def test_standin_reads_hand_figure(tmp_path):
    ron = 170e3
    hand = hand_errors(ron)
    expected = dbfs(hand[32], FULLSCALE)
    figures = run_bench(tmp_path / "standin", standin(ron))
    measured = code_errors(figures)
    figure, worst = bench_figure(tmp_path / "standin")
    print("hand " + ", ".join(f"code {code} {hand[code] * 1e3:.5f} mV" for code in CODES) + f", {expected:.3f} dBFS")
    print("bench " + ", ".join(f"code {code} {measured[code] * 1e3:.5f} mV" for code in CODES) + f", {figure:.3f} dBFS")

    # check the sign, the gain and each code
    for code, sign in ((0, -1), (32, 1)):
        assert figures[f"plus_{code}"] == pytest.approx(sign * FULLSCALE * (1 - residue(ron, 3.3 + RIPPLE)), rel=1e-3)
        assert figures[f"minus_{code}"] == pytest.approx(sign * FULLSCALE * (1 - residue(ron, 3.3 - RIPPLE)), rel=1e-3)
        assert measured[code] == pytest.approx(hand[code], rel=0.02)
    assert worst in (0, 32)
    assert figure == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("target, inside", [(LIMIT_DBFS + 0.5, False), (LIMIT_DBFS - 0.5, True)])
def test_standin_near_the_row(tmp_path, target, inside):
    ron = ron_for(target)
    run_bench(tmp_path / "standin", standin(ron))
    figure, worst = bench_figure(tmp_path / "standin")
    print(f"ron {ron / 1e3:.2f} kOhm, hand {target:.2f} dBFS, bench {figure:.3f} dBFS at code {worst}")
    assert figure == pytest.approx(target, abs=1.0)
    assert (figure <= LIMIT_DBFS) is inside


def test_third_period_reads_the_same(tmp_path):
    # A slow phase 1 leaves part of the last phase 2 on the plates, the only memory the bench has.
    cell = standin(ron_for(LIMIT_DBFS), sample=150e3)
    runs = {periods: run_bench(tmp_path / f"periods{periods}", cell, change=lambda text: with_periods(text, periods))
            for periods in (1, 2, 3)}
    first = max(abs(runs[2][name] - runs[1][name]) for name in READINGS)
    third = max(abs(runs[3][name] - runs[2][name]) for name in READINGS)
    print(f"second period moves {first * 1e6:.3f} uV from the first, third {third * 1e6:.4f} uV from the second")
    assert third < 1e-5
    assert third < first / 1000


def test_finer_step_reads_the_same(tmp_path):
    cell = standin(ron_for(LIMIT_DBFS))
    coarse = run_bench(tmp_path / "coarse", cell)
    fine = run_bench(tmp_path / "fine", cell, change=lambda text: with_step_limit(text, "0.2n"))
    moves = max(abs(coarse[name] - fine[name]) for name in READINGS)
    figures = [bench_figure(tmp_path / name)[0] for name in ("coarse", "fine")]
    print(f"readings move up to {moves * 1e6:.2f} uV, figure {figures[0]:.4f} against {figures[1]:.4f} dBFS")
    assert moves < 1e-3
    assert figures[0] == pytest.approx(figures[1], abs=0.1)


# Real schematic

def test_schematic_at_tt(tmp_path):
    # The only path from vdrv to the output of the schematic is the settling residue, so the figure is the
    # simulator's floor (-143.8 dBFS at tt, signoff sim on the schematic, 2026-12-21).
    figures = run_bench(tmp_path / "schematic", schematic())
    figure, worst = bench_figure(tmp_path / "schematic")
    print(f"schematic at tt: {figure:.2f} dBFS at code {worst} in {figures['seconds']:.1f} s")
    for name in ("plus_32", "minus_32"):
        assert figures[name] == pytest.approx(FULLSCALE, rel=0.01)
    for name in ("plus_0", "minus_0"):
        assert figures[name] == pytest.approx(-FULLSCALE, rel=0.01)
    assert figure < LIMIT_DBFS


# Post script

def log_text(values, skip=(), extra=""):
    """A bench log as ngspice prints it, from readings in V."""
    lines = ["", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines += [f"{name} = {value:.15e}" for name, value in values.items() if name not in skip]
    return "\n".join(lines) + "\n" + extra


def readings(errors, fullscale=FULLSCALE):
    """Readings whose half differences are the given errors, in V, code by code."""
    levels = {0: -2.0, 32: 2.0}
    values = {}
    for code in CODES:
        values[f"plus_{code}"] = levels[code] + errors[code]
        values[f"minus_{code}"] = levels[code] - errors[code]
    values["fullscale_v"] = fullscale
    return values


def run_post(tmp_path, log, drop=()):
    return decks.run_post(tmp_path, "tamdac.ripple", log, sizing=False, drop=drop)


def post_figure(result):
    found = re.findall(r"^ripple_dbfs = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0, result.stderr
    assert len(found) == 1, result.stdout
    return float(found[0])


def test_post_reads_the_committed_log(tmp_path):
    # tests/cases/ripple_run.txt is the run.log of signoff sim on the schematic at tt
    result = run_post(tmp_path, (CASES / "ripple_run.txt").read_text())
    value = post_figure(result)
    assert -170 < value < -120


@pytest.mark.parametrize("errors, fullscale, expected", [
    ({0: 0.0, 32: 1e-3}, 2.0, -66.0206),
    ({0: 2e-3, 32: 0.0}, 2.0, -60.0),
    ({0: 1e-5, 32: 1e-3}, 1.0, -60.0),
    ({0: 2e-5, 32: 2e-5}, 2.0, -100.0),
])
def test_post_matches_hand_calculation(tmp_path, errors, fullscale, expected):
    value = post_figure(run_post(tmp_path, log_text(readings(errors, fullscale))))
    assert value == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("errors, code", [
    ({0: 3e-3, 32: 2e-3}, 0),
    ({0: 2e-3, 32: 3e-3}, 32),
])
def test_post_picks_the_worst_code(tmp_path, errors, code):
    result = run_post(tmp_path, log_text(readings(errors)))
    value = post_figure(result)
    assert f"worst at code {code}," in result.stdout
    assert value == pytest.approx(20 * math.log10(3e-3 / FULLSCALE), abs=1e-4)


def test_post_reads_either_sense(tmp_path):
    values = readings({0: 1e-3, 32: 0.0})
    values["plus_0"], values["minus_0"] = values["minus_0"], values["plus_0"]
    assert post_figure(run_post(tmp_path, log_text(values))) == pytest.approx(-66.0206, abs=1e-3)


@pytest.mark.parametrize("error, inside", [(2.002e-3, False), (1.998e-3, True)])
def test_post_near_the_row(tmp_path, error, inside):
    value = post_figure(run_post(tmp_path, log_text(readings({0: 1e-5, 32: error}))))
    assert (value <= LIMIT_DBFS) is inside


def refusal(tmp_path, log, drop=()):
    result = run_post(tmp_path, log, drop)
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(lines) == 1 and lines[0].startswith("ripple: ")
    return lines[0]


GOOD = readings({0: 1e-3, 32: 2e-3})

REFUSALS = {
    "no SIGNOFF_DIR": {"drop": ("SIGNOFF_DIR",)},
    "no run.log": {"log": None},
    "no plus_0 line": {"log": log_text(GOOD, skip=("plus_0",))},
    "no minus_32 line": {"log": log_text(GOOD, skip=("minus_32",))},
    "no fullscale_v line": {"log": log_text(GOOD, skip=("fullscale_v",))},
    "plus_0 printed twice": {"log": log_text(GOOD, extra="plus_0 = -1.999e+00\n")},
    "unparsed number": {"log": log_text(GOOD, skip=("minus_0",), extra="minus_0 = -1.99.9\n")},
    "not a finite number": {"log": log_text(GOOD, skip=("plus_32",), extra="plus_32 = nan\n")},
    "zero full scale": {"log": log_text(dict(GOOD, fullscale_v=0.0))},
    "negative full scale": {"log": log_text(dict(GOOD, fullscale_v=-2.0))},
    "no difference at any code": {"log": log_text(readings({0: 0.0, 32: 0.0}))},
    "empty log": {"log": ""},
}


@pytest.mark.parametrize("case", REFUSALS)
def test_post_refuses(tmp_path, case):
    change = REFUSALS[case]
    refusal(tmp_path, change.get("log", log_text(GOOD)), change.get("drop", ()))
