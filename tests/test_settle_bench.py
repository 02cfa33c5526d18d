# Settle bench and its post script

import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import decks
from decks import CORNERS, ROOT, run_deck, schematic
from tamdac.settle import error_pct
from tamdac.weights import hand_capacitance

DECK = ROOT / "benches" / "settle.sp"
CASES = ROOT / "tests" / "cases"
STEP = 2.0
BAND = 2e-3
HOLD_NS = 500.0
LIMIT_NS = 97.0
HALF_PERIOD_NS = 0.5 / 5.12e6 * 1e9
NON_OVERLAP_NS = 2.0
EARLY_NS = 1.0
EDGE_NS = 0.5
FIGURES = ("settle_ns", "settle_up_ns", "settle_down_ns", "final_up_v", "final_down_v")

# A selection switch in series with each phase-2 switch picks the reference, so ron alone sets the time constant.
STANDIN_UNIT = """
.subckt standin_unit d phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
S1 botp inp phi1 vss phase
S2 botp midp phi2 vss phase
S3 midp vrefp d vss select
S4 midp vrefn vdrv d select
S5 botn inn phi1 vss phase
S6 botn midn phi2 vss phase
S7 midn vrefn d vss select
S8 midn vrefp vdrv d select
CP topp botp {capacitance}
CN topn botn {capacitance}
.model phase sw vt={{vdd / 2}} vh=0 ron={ron} roff=1e15
.model select sw vt={{vdd / 2}} vh=0 ron=1 roff=1e15
.ends
"""


# Deck assembly

def unit_side():
    found = re.findall(r"^\.param\s+unit_side\s*=\s*(\d+(?:\.\d+)?)u\s*$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{DECK.name} has {len(found)} unit_side lines"
    return float(found[0]) * 1e-6


def standin_capacitance():
    """Unit capacitance equal to one of the deck's 32 cap_cmim feedback units at cap_typ."""
    return hand_capacitance(unit_side(), unit_side())


def standin(ron):
    ports = " ".join(f"d[{k}]" for k in range(32))
    rows = [STANDIN_UNIT.format(capacitance=standin_capacitance(), ron=ron),
            f".subckt dac32 {ports} phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss"]
    rows += [f"x{k} d[{k}] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss standin_unit" for k in range(32)]
    rows.append(".ends")
    return "\n".join(rows) + "\n"


def clocked(text):
    """The deck with phase 2 as long as every other phase, so each step is read where the clock samples it."""
    line = re.compile(r"^\.param hold = 500n$", re.MULTILINE)
    assert len(line.findall(text)) == 1, "the deck's hold line has changed"
    return line.sub(".param hold = {thalf - tnov}", text)


def run_bench(folder, cell, corner="tt", clocked_phases=False):
    text = DECK.read_text()
    return run_deck(folder, clocked(text) if clocked_phases else text, cell, FIGURES, corner)


def ron_for(settle_ns):
    return settle_ns * 1e-9 / (standin_capacitance() * math.log(STEP / BAND))


def held_and_clocked(folder, cell, corner="tt"):
    """Both versions of the deck, run side by side on one thread each."""
    with ThreadPoolExecutor(2) as pool:
        runs = pool.map(lambda clock: run_bench(folder / ("clocked" if clock else "held"), cell, corner, clock),
                        (False, True))
        return tuple(runs)


def sampling_miss(held, clocked_run):
    """Largest distance of the clocked output at the top-plate opening from the held value of the same code."""
    misses = {step: abs(clocked_run[f"final_{step}_v"] - held[f"final_{step}_v"]) for step in ("up", "down")}
    print(", ".join(f"{step} {miss * 1e3:.4f} mV" for step, miss in misses.items()) + " from the held values")
    return max(misses.values())


# Stand-in arrays of ideal switches

def test_standin_reads_hand_settling(tmp_path):
    ron = 20e3
    expected = ron * standin_capacitance() * math.log(STEP / BAND) * 1e9
    figures = run_bench(tmp_path / "standin", standin(ron))
    print(f"hand value {expected:.3f} ns")
    assert figures["final_up_v"] == pytest.approx(STEP, rel=2e-3)
    assert figures["final_down_v"] == pytest.approx(-STEP, rel=2e-3)
    for name in ("settle_up_ns", "settle_down_ns", "settle_ns"):
        assert figures[name] == pytest.approx(expected, rel=0.02)
    assert figures["settle_ns"] == max(figures["settle_up_ns"], figures["settle_down_ns"])


@pytest.mark.parametrize("target, above", [(LIMIT_NS + 0.5, True), (LIMIT_NS - 0.5, False)])
def test_standin_near_the_limit(tmp_path, target, above):
    figures = run_bench(tmp_path / "standin", standin(ron_for(target)))
    assert (figures["settle_ns"] > LIMIT_NS) is above
    assert figures["settle_ns"] == pytest.approx(target, abs=0.25)


def test_open_switch_reads_hold_length(tmp_path):
    figures = run_bench(tmp_path / "standin", standin(1e12))
    assert figures["settle_up_ns"] == HOLD_NS
    assert figures["settle_down_ns"] == HOLD_NS
    assert figures["settle_ns"] == HOLD_NS


def test_switch_still_moving_at_the_end_fails_the_row(tmp_path):
    figures = run_bench(tmp_path / "standin", standin(1e-6 / standin_capacitance()))
    assert 0.5 < figures["final_up_v"] < 1.5
    assert figures["settle_ns"] > 400


def test_slow_switch_fails_held_but_passes_clocked(tmp_path):
    # Design review R1: a 25 ns time constant freezes inside the band of its own frozen value.
    held, frozen = held_and_clocked(tmp_path, standin(25e-9 / standin_capacitance()))
    print(f"held {held['settle_ns']:.2f} ns, clocked {frozen['settle_ns']:.2f} ns")
    assert held["settle_ns"] > LIMIT_NS
    assert frozen["settle_ns"] < LIMIT_NS
    assert sampling_miss(held, frozen) > 10 * BAND


@pytest.mark.parametrize("miss, inside", [(1.1 * BAND, False), (0.9 * BAND, True)])
def test_sampling_check_near_the_band(tmp_path, miss, inside):
    # The deck samples where the top-plate edge starts, half an edge before the switch opens.
    window = (HALF_PERIOD_NS - NON_OVERLAP_NS - EARLY_NS - EDGE_NS / 2) * 1e-9
    constant = window / math.log(STEP / miss)
    held, sampled = held_and_clocked(tmp_path, standin(constant / standin_capacitance()))
    assert (sampling_miss(held, sampled) < BAND) is inside


# Real schematic

def test_schematic_settles_by_the_sampling_instant(tmp_path):
    held, sampled = held_and_clocked(tmp_path, schematic(), "ss_hot")
    assert sampling_miss(held, sampled) < BAND
    assert held["settle_ns"] < LIMIT_NS


# Post script

MEASURED = "settle_ns = 1.1806578886e+01"


def good_log():
    text = (CASES / "settle_run.txt").read_text()
    assert text.count(MEASURED) == 1, f"settle_run.txt should hold {MEASURED!r} once"
    return text


def good_sizing():
    return (CASES / "settle_sizing.json").read_text()


def with_prediction(predicted):
    text = good_sizing()
    assert text.count('"settle_ns": 25.3') == 1
    return text.replace('"settle_ns": 25.3', f'"settle_ns": {predicted}')


def run_post(tmp_path, log, sizing, corner="tt", drop=()):
    return decks.run_post(tmp_path, "tamdac.settle", log, sizing, corner, drop)


def error_figure(result):
    found = re.findall(r"^settle_error_pct = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0, result.stderr
    assert len(found) == 1, result.stdout
    return float(found[0])


@pytest.mark.parametrize("measured, predicted, expected", [
    (11.806578886, 25.3, 114.2873),
    (40.0, 50.0, 25.0),
    (50.0, 40.0, 20.0),
])
def test_post_matches_hand_calculation(tmp_path, measured, predicted, expected):
    log = good_log().replace(MEASURED, f"settle_ns = {measured:e}")
    value = error_figure(run_post(tmp_path, log, with_prediction(predicted)))
    assert value == pytest.approx(expected, abs=1e-3)
    assert error_pct(measured, predicted) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("predicted, inside", [(60.1, False), (59.9, True), (39.9, False), (40.1, True)])
def test_post_near_the_row(tmp_path, predicted, inside):
    log = good_log().replace(MEASURED, "settle_ns = 5.000000e+01")
    value = error_figure(run_post(tmp_path, log, with_prediction(predicted)))
    assert (value <= 20.0) is inside


def test_post_reads_the_run_corner(tmp_path):
    log = good_log().replace(MEASURED, "settle_ns = 2.500000e+01")
    values = {corner: error_figure(run_post(tmp_path, log, good_sizing(), corner)) for corner in CORNERS}
    assert values == pytest.approx({"tt": 1.2, "ss_hot": 24.0, "ff_cold": 48.0}, abs=1e-6)


def measured_as(value):
    return lambda text: text.replace(MEASURED, value)


def case_file(name):
    return lambda text: (CASES / name).read_text()


REFUSALS = {
    "no SIGNOFF_DIR": {"drop": ("SIGNOFF_DIR",)},
    "no SIGNOFF_CORNER": {"drop": ("SIGNOFF_CORNER",)},
    "no run.log": {"log": lambda text: None},
    "no settle_ns line": {"log": measured_as("")},
    "two settle_ns lines": {"log": lambda text: text + MEASURED + "\n"},
    "unparsed number": {"log": measured_as("settle_ns = 2.5.6")},
    "not a finite number": {"log": measured_as("settle_ns = nan")},
    "zero": {"log": measured_as("settle_ns = 0.000000e+00")},
    "negative": {"log": measured_as("settle_ns = -1.1806578886e+01")},
    "missing JSON": {"sizing": lambda text: None},
    "garbled JSON": {"sizing": case_file("settle_sizing_garbled.json")},
    "unknown corner": {"corner": "sf_hot"},
    "missing prediction": {"sizing": case_file("settle_sizing_no_prediction.json")},
}


@pytest.mark.parametrize("case", REFUSALS)
def test_post_refuses(tmp_path, case):
    change = REFUSALS[case]
    unchanged = lambda text: text
    log = change.get("log", unchanged)(good_log())
    sizing = change.get("sizing", unchanged)(good_sizing())
    result = run_post(tmp_path, log, sizing, change.get("corner", "tt"), change.get("drop", ()))

    # exit non-zero with one line and no figure
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(lines) == 1 and lines[0].startswith("settle: ")
