# Noise bench and its post script

import json
import math
import re

import pytest

import decks
from decks import ROOT, run_deck, schematic
from tamdac.kit import cmim_model, kit_root, thermal_energy
from tamdac.noise import RAW, error_pct, figures, referred

DECK = ROOT / "benches" / "noise.sp"
ELEMENTS = 32
SHARE = 2 * 20e3 / 5.12e6
FULLSCALE = 2.0
BAND = 20e3 - 10
LIMIT_DBFS = -100.0

# Each plate reaches its terminal through one resistor per phase, and the other phase's resistor is open. The
# deck holds its phases by the parameter held1, which the stand-in reads because ngspice's ideal switch stays open
# in an operating point. Each resistor is noisy or quiet as the test asks, and the stand-in is at code 32.
STANDIN_UNIT = """
.subckt standin_unit d phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
R1 botp inp {{held1 > 0.5 ? {r1} : 1e15}} noisy={noisy_p1}
R2 botp vrefp {{held1 > 0.5 ? 1e15 : {r2}}} noisy={noisy_p2}
R5 botn inn {{held1 > 0.5 ? {r1} : 1e15}} noisy={noisy_n1}
R6 botn vrefn {{held1 > 0.5 ? 1e15 : {r2}}} noisy={noisy_n2}
CP topp botp {capacitance}
CN topn botn {capacitance}
.ends
"""


def standin(capacitance=120e-15, r1=10e3, r2=10e3, noisy=("p1", "p2", "n1", "n2")):
    flags = {f"noisy_{name}": int(name in noisy) for name in ("p1", "p2", "n1", "n2")}
    ports = " ".join(f"d[{k}]" for k in range(ELEMENTS))
    rows = [STANDIN_UNIT.format(capacitance=capacitance, r1=r1, r2=r2, **flags),
            f".subckt dac32 {ports} phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss"]
    rows += [f"x{k} d[{k}] phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss standin_unit" for k in range(ELEMENTS)]
    rows.append(".ends")
    return "\n".join(rows) + "\n"


def run_noise(folder, cells, corner="tt"):
    """The deck's raw figures and the post script's referred variances for one run."""
    run_deck(folder, DECK, cells, RAW, corner)
    sampled, band, share, fullscale = referred(folder / "run.log")
    noise_v2, noise_dbfs, band_dbfs, larger = figures(sampled, band, share, fullscale)
    print(f"sampled {sampled}, band {band}, noise {noise_dbfs:.3f} dBFS, band {band_dbfs:.3f} dBFS in {larger}")
    return sampled, band, noise_dbfs, band_dbfs, larger


def feedback():
    """One side's feedback capacitance of 32 units at cap_typ and 27 C."""
    return ELEMENTS * cmim_model(kit_root(), "typ").capacitance(8.86e-6, 8.86e-6, 27)


def kt(corner="tt"):
    return thermal_energy({"tt": 27, "ss_hot": 125, "ff_cold": -40}[corner])


# Stand-ins of resistors and capacitors
# Every comparison of a variance in V2 sets abs=0: pytest.approx allows 1e-12 by default, more than a band of 1e-13 V2.

def test_one_phase_of_one_side_is_kt_over_c(tmp_path):
    # 120 fF units at 27 C: kT / (32 x 120 fF) = 1.08e-9 V2
    hand = kt() / (ELEMENTS * 120e-15)
    sampled, band, *_ = run_noise(tmp_path / "one_side", standin(noisy=("p1",)))
    print(f"phase 1 of the positive side {sampled['phase1']:.5g} V2, kT/C_tot {hand:.5g} V2")
    assert hand == pytest.approx(1.08e-9, rel=0.01, abs=0)
    assert sampled["phase1"] == pytest.approx(hand, rel=0.01, abs=0)

    # The quiet phase still reads the 55 mOhm in series with each of the 64 feedback units, which the ideal
    # integrator passes up to the sweep's 100 GHz end.
    series = 2 * 4 * kt() * 55e-3 / ELEMENTS * 100e9 / (ELEMENTS * 120e-15 / feedback()) ** 2
    print(f"quiet phase {sampled['phase2']:.4g} V2, feedback series resistance {series:.4g} V2")
    assert sampled["phase2"] == pytest.approx(series, rel=0.05, abs=0)

    # the band holds the resistors' white noise, 4kTR/N of the side, from 10 Hz to 20 kHz
    # The deck's integral read it within 2e-5 at commit 8b4d18b. A band that stopped at the sweep's last point below
    # 20 kHz, 19,953 Hz, would read 0.24 % low.
    assert band["phase1"] == pytest.approx(4 * kt() * 10e3 / ELEMENTS * BAND, rel=1e-3, abs=0)


def test_half_the_capacitance_reads_3_db_more(tmp_path):
    full, *_ = run_noise(tmp_path / "full", standin(noisy=("n2",)))
    half, *_ = run_noise(tmp_path / "half", standin(capacitance=60e-15, noisy=("n2",)))
    ratio = 10 * math.log10(half["phase2"] / full["phase2"])
    print(f"half the capacitance reads {ratio:.3f} dB more")
    assert ratio == pytest.approx(10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("r1, r2, larger", [(10e3, 40e3, "phase2"), (40e3, 10e3, "phase1")])
def test_both_phases_and_the_larger_band(tmp_path, r1, r2, larger):
    # both sides and both phases: 4 kT / C_tot in all, and the band of the slower path is 6 dB above the other
    sampled, band, noise_dbfs, band_dbfs, picked = run_noise(tmp_path / "both", standin(r1=r1, r2=r2))
    total = 4 * kt() / (ELEMENTS * 120e-15)
    assert sum(sampled.values()) == pytest.approx(total, rel=0.01, abs=0)
    assert noise_dbfs == pytest.approx(10 * math.log10(total * SHARE / (FULLSCALE ** 2 / 2)), abs=0.05)
    assert picked == larger
    hand = 2 * 4 * kt() * max(r1, r2) / ELEMENTS * BAND
    assert band_dbfs == pytest.approx(10 * math.log10(hand / (FULLSCALE ** 2 / 2)), abs=0.004)


# Real schematic

def test_schematic_reads_kt_over_c_in_both_phases(tmp_path):
    # Design review R3: phase 1 once read no noise because its integrator was in reset.
    unit = feedback() / ELEMENTS
    hand = 2 * kt() / (ELEMENTS * unit)
    sampled, band, noise_dbfs, band_dbfs, _ = run_noise(tmp_path / "schematic", schematic())
    print(f"hand 2kT/C_tot {hand:.5g} V2 for each phase with {unit * 1e15:.2f} fF units")
    for phase in ("phase1", "phase2"):
        assert sampled[phase] == pytest.approx(hand, rel=0.02, abs=0), phase
    assert noise_dbfs < LIMIT_DBFS
    assert band_dbfs < LIMIT_DBFS


# Post script

GOOD = {"gain_phase1": 1.0, "total_phase1": 4.0e-5, "band_phase1": 3.0e-7,
        "gain_phase2": 0.5, "total_phase2": 1.5e-5, "band_phase2": 2.0e-7,
        "share": SHARE, "fullscale_v": FULLSCALE}


def log_text(values, extra=""):
    lines = ["Circuit: dac32 sampled noise", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in values.items()]
    return "\n".join(lines) + "\n" + extra


def sizing_text(predicted):
    corners = {name: {"noise_v2": predicted, "settle_ns": 10.0} for name in ("tt", "ss_hot", "ff_cold")}
    return json.dumps({"corners": corners})


def run_post(tmp_path, log, sizing, corner="tt", drop=()):
    return decks.run_post(tmp_path, "tamdac.noise", log, sizing, corner, drop)


def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for name in ("noise_v2", "noise_dbfs", "band_dbfs", "noise_error_pct"):
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        assert len(found) == 1, result.stdout
        values[name] = float(found[0])
    return values


def test_post_matches_hand_calculation(tmp_path):
    # phase 1: (4e-5 / 1)^2 = 1.6e-9, phase 2: (1.5e-5 / 0.5)^2 = 9e-10, sum 2.5e-9 V2, in band 1.953125e-11 V2
    # band: phase 1 9e-14, phase 2 (2e-7 / 0.5)^2 = 1.6e-13 V2
    values = printed(run_post(tmp_path, log_text(GOOD), sizing_text(2.0e-11)))
    assert values["noise_v2"] == pytest.approx(1.953125e-11, rel=1e-5, abs=0)
    assert values["noise_dbfs"] == pytest.approx(-110.1030, abs=1e-3)
    assert values["band_dbfs"] == pytest.approx(-130.9691, abs=1e-3)
    assert values["noise_error_pct"] == pytest.approx(2.4, abs=1e-3)


@pytest.mark.parametrize("bands, expected", [((3.0e-7, 1.0e-7), 9e-14), ((1.0e-7, 3.0e-7), 3.6e-13)])
def test_post_takes_the_larger_band_in_both_orders(tmp_path, bands, expected):
    values = dict(GOOD, band_phase1=bands[0], band_phase2=bands[1])
    result = printed(run_post(tmp_path, log_text(values), sizing_text(2.0e-11)))
    assert result["band_dbfs"] == pytest.approx(10 * math.log10(expected / 2), abs=1e-3)


def total_for(dbfs):
    """Phase-1 rms total that puts noise_dbfs at the given value with phase 2 quiet."""
    return math.sqrt(FULLSCALE ** 2 / 2 * 10 ** (dbfs / 10) / SHARE)


@pytest.mark.parametrize("target", [LIMIT_DBFS + 0.1, LIMIT_DBFS - 0.1])
def test_post_near_the_noise_row(tmp_path, target):
    values = dict(GOOD, total_phase1=total_for(target), total_phase2=0.0)
    result = printed(run_post(tmp_path, log_text(values), sizing_text(2.0e-11)))
    assert result["noise_dbfs"] == pytest.approx(target, abs=1e-3)
    assert (result["noise_dbfs"] <= LIMIT_DBFS) is (target < LIMIT_DBFS)


@pytest.mark.parametrize("predicted, inside", [(1.953125e-11 * 1.201, False), (1.953125e-11 * 1.199, True),
                                               (1.953125e-11 * 0.799, False), (1.953125e-11 * 0.801, True)])
def test_post_near_the_prediction_row(tmp_path, predicted, inside):
    result = printed(run_post(tmp_path, log_text(GOOD), sizing_text(predicted)))
    assert (result["noise_error_pct"] <= 20.0) is inside
    assert error_pct(1.953125e-11, predicted) == pytest.approx(result["noise_error_pct"], rel=1e-5)


def test_post_reads_the_run_corner(tmp_path):
    corners = {"tt": {"noise_v2": 1.953125e-11}, "ss_hot": {"noise_v2": 2.34375e-11},
               "ff_cold": {"noise_v2": 9.765625e-12}}
    sizing = json.dumps({"corners": corners})
    values = {corner: printed(run_post(tmp_path, log_text(GOOD), sizing, corner))["noise_error_pct"]
              for corner in corners}
    assert values == pytest.approx({"tt": 0.0, "ss_hot": 20.0, "ff_cold": 50.0}, abs=1e-6)


def without(name):
    return lambda values: {key: value for key, value in values.items() if key != name}


def replaced(name, value):
    return lambda values: dict(values, **{name: value})


REFUSALS = {
    "no SIGNOFF_DIR": {"drop": ("SIGNOFF_DIR",)},
    "no SIGNOFF_CORNER": {"drop": ("SIGNOFF_CORNER",)},
    "no run.log": {"log": None},
    "no phase-1 total": {"values": without("total_phase1")},
    "no phase-2 band": {"values": without("band_phase2")},
    "no gain": {"values": without("gain_phase2")},
    "no share": {"values": without("share")},
    "a figure twice": {"extra": "total_phase2 = 1.0e-05\n"},
    "unparsed number": {"values": replaced("total_phase1", "4.0e-5.1")},
    "not a finite number": {"values": replaced("band_phase1", "nan")},
    "zero gain": {"values": replaced("gain_phase1", 0.0)},
    "negative total": {"values": replaced("total_phase2", -1.5e-5)},
    "no noise at all": {"values": lambda values: dict(values, total_phase1=0.0, total_phase2=0.0)},
    "no noise in the band": {"values": lambda values: dict(values, band_phase1=0.0, band_phase2=0.0)},
    "missing JSON": {"sizing": None},
    "garbled JSON": {"sizing": '{"corners": {"tt": '},
    "unknown corner": {"corner": "sf_hot"},
    "missing prediction": {"sizing": json.dumps({"corners": {"tt": {"settle_ns": 10.0}}})},
    "zero prediction": {"sizing": json.dumps({"corners": {"tt": {"noise_v2": 0}}})},
}


@pytest.mark.parametrize("case", REFUSALS)
def test_post_refuses(tmp_path, case):
    change = REFUSALS[case]
    values = change.get("values", lambda values: values)(GOOD)
    log = change["log"] if "log" in change else log_text(values, change.get("extra", ""))
    sizing = change["sizing"] if "sizing" in change else sizing_text(2.0e-11)
    result = run_post(tmp_path, log, sizing, change.get("corner", "tt"), change.get("drop", ()))

    # exit non-zero with one line and no figure
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(lines) == 1 and lines[0].startswith("noise: ")
