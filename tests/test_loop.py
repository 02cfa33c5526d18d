# Behavioural modulator

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tamdac import loop
from tamdac.encoder import TreeEncoder
from tamdac.loop import FCLK, RECORD, SINE_BIN, modulator_codes, sine

OSR = 128
LSB = 1 / 16


def in_band_power(signal):
    """Power from the first bin to 20 kHz of a Hann-windowed record, in units of full scale squared."""
    window = np.hanning(len(signal))
    power = np.abs(np.fft.rfft(signal * window)) ** 2 / np.sum(window**2) * 2 / len(signal)
    last = int(20e3 / FCLK * len(signal))
    return power[1:last + 1].sum()


@pytest.fixture(scope="module")
def record():
    stimulus = sine(RECORD, 0.5, phase=0.3)
    return stimulus, modulator_codes(stimulus)


def test_codes_stay_inside_the_quantizer(record):
    _, codes = record
    print(f"codes {codes.min()} to {codes.max()}")
    assert codes.min() >= 1 and codes.max() <= 31


def test_quantization_noise_against_hand_value(record):
    # The output is the input delayed by two periods plus (1 - z^-1)^2 times white noise of LSB^2 / 12
    stimulus, codes = record
    output = (codes - 16) * LSB
    error = output[2:] - stimulus[:-2]
    measured = in_band_power(error)
    hand = LSB**2 / 12 * np.pi**4 / (5 * OSR**5)
    print(f"in-band noise {10 * np.log10(measured):.2f} dB, hand {10 * np.log10(hand):.2f} dB")
    assert abs(10 * np.log10(measured / hand)) < 1.5


def test_signal_is_the_input_delayed_by_two_periods(record):
    stimulus, codes = record
    output = (codes - 16) * LSB
    residues = {delay: in_band_power(output[delay:] - stimulus[:len(stimulus) - delay]) for delay in (1, 2, 3)}
    print(", ".join(f"delay {delay}: {10 * np.log10(power):.1f} dB" for delay, power in residues.items()))
    assert residues[2] < residues[1] / 1e4 and residues[2] < residues[3] / 1e4


def test_sine_is_coherent():
    wave = sine(RECORD, 0.5)
    spectrum = np.abs(np.fft.rfft(wave)) / (RECORD / 2)
    assert spectrum[SINE_BIN] == pytest.approx(0.5, rel=1e-9)
    assert np.delete(spectrum, SINE_BIN).max() < 1e-9


# Loop with element weights

WEIGHT_SIGMA = 0.00079


def sample_weights(seed, elements=32):
    return 1 + WEIGHT_SIGMA * np.random.default_rng(seed).standard_normal(elements)


def shaped_noise(order, periods=2**20, seed=7):
    noise = np.random.default_rng(seed).standard_normal(periods + order)
    for _ in range(order):
        noise = np.diff(noise)
    return noise


@pytest.mark.parametrize("order", [1, 2])
def test_inband_power_against_hand_value(order):
    # (1 - z^-1)^order on unit white noise: one-sided density 2 / fclk * (2 sin(pi f / fclk))^(2 order)
    error = shaped_noise(order)
    frequency, density = loop.error_spectrum(error)
    step = frequency[1] - frequency[0]
    bins = np.arange(1, int(loop.FBAND / step) + 1) * step
    hand = np.sum(2 / FCLK * (2 * np.sin(np.pi * bins / FCLK)) ** (2 * order)) * step
    measured = loop.inband_power(frequency, density)
    print(f"order {order}: in-band power {measured:.4e}, hand {hand:.4e}, "
          f"{10 * np.log10(measured / hand):+.3f} dB")
    assert abs(10 * np.log10(measured / hand)) < 0.3


def test_offset_is_not_in_band():
    error = shaped_noise(2)
    shifted = loop.inband_power(*loop.error_spectrum(error + 0.01))
    assert shifted == pytest.approx(loop.inband_power(*loop.error_spectrum(error)), rel=1e-9)


@pytest.mark.parametrize("order, slope", [(1, 20), (2, 40)])
def test_shaping_slope_of_shaped_noise(order, slope):
    frequency, density = loop.error_spectrum(shaped_noise(order))
    measured = loop.shaping_slope(frequency, density)
    print(f"(1 - z^-1)^{order}: {measured:.2f} dB/dec")
    assert abs(measured - slope) < 2


def test_slope_of_an_empty_bin_fails():
    frequency, density = loop.error_spectrum(shaped_noise(1))
    density[10] = 0
    with pytest.raises(loop.LoopError, match="empty bin"):
        loop.shaping_slope(frequency, density)


def test_short_record_fails():
    with pytest.raises(loop.LoopError, match="shorter than one segment"):
        loop.error_spectrum(np.ones(loop.SEGMENT - 1))


@pytest.mark.parametrize("generator", ["second", "first", "thermometer"])
def test_compiled_loop_equals_plain_python(generator):
    weights = sample_weights(3)
    stimulus = loop.sine(loop.SEGMENT)
    compiled = loop.run(weights, generator, stimulus)
    plain = loop.run(weights, generator, stimulus, compiled=False)
    print(f"{generator}: {stimulus.size} periods, codes and errors equal, peaks {compiled.peaks}")
    assert np.array_equal(compiled.codes, plain.codes)
    assert np.array_equal(compiled.error, plain.error)
    assert compiled.peaks == plain.peaks


@pytest.mark.parametrize("generator", ["second", "first", "thermometer"])
def test_equal_weights_give_the_ideal_modulator(generator):
    stimulus = loop.sine(loop.SEGMENT)
    result = loop.run(np.ones(32), generator, stimulus)
    assert np.array_equal(result.codes, modulator_codes(stimulus))
    assert not np.any(result.error)


def test_error_is_the_departure_from_the_line_through_the_end_levels():
    weights = sample_weights(4)
    stimulus = loop.sine(loop.SEGMENT)
    result = loop.run(weights, "thermometer", stimulus)
    normal = weights / weights.mean()
    levels = np.concatenate(([0], np.cumsum(normal)))
    expected = levels[result.codes] - result.codes
    print(f"largest error {np.abs(expected).max():.2e} of one element")
    assert np.allclose(result.error, expected, rtol=0, atol=1e-12)


# The tests that read the shared loop runs go to one worker
LOOP_RUNS = pytest.mark.xdist_group("loop_runs")


@pytest.fixture(scope="module")
def figures():
    return loop.compare(sample_weights(5))[0]


@pytest.fixture(scope="module")
def segment_runs():
    return loop.compare(sample_weights(5), loop.sine(loop.SEGMENT))


@LOOP_RUNS
def test_common_gain_leaves_the_figures(figures):
    # One percent on every weight is a gain error that no element order can shape
    scaled = loop.compare(1.01 * sample_weights(5))[0]
    print(f"inband_gain_db {figures['inband_gain_db']:.6f}, scaled {scaled['inband_gain_db']:.6f}")
    assert scaled["inband_gain_db"] == pytest.approx(figures["inband_gain_db"], abs=1e-6)
    assert scaled["shaping_slope_db_dec"] == pytest.approx(figures["shaping_slope_db_dec"], abs=1e-6)


@LOOP_RUNS
def test_first_order_run_rises_at_twenty_db_per_decade(figures):
    print(", ".join(f"{name} {value:.2f}" for name, value in figures.items()))
    assert 15 < figures["first_order_slope_db_dec"] < 25
    assert figures["first_order_gain_db"] > 30


@LOOP_RUNS
def test_second_order_run_rises_faster_than_first(figures):
    assert figures["shaping_slope_db_dec"] > figures["first_order_slope_db_dec"] + 10


@pytest.mark.parametrize("weights, message", [
    (np.ones(31), "8, 16 or 32"),
    (np.ones(33), "8, 16 or 32"),
    (np.ones(7), "8, 16 or 32"),
    (np.ones((4, 8)), "8, 16 or 32"),
    (np.r_[np.ones(31), np.nan], "finite and positive"),
    (np.r_[np.ones(31), -1.0], "finite and positive"),
    (np.r_[np.ones(31), 0.0], "finite and positive"),
])
def test_bad_weights_fail(weights, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.run(weights, "second", loop.sine(loop.SEGMENT))


@pytest.mark.parametrize("ratio, hand", [(1000.0, 30.0), (2.0, 3.0103), (0.5, -3.0103)])
def test_power_ratio_in_db_against_hand_values(ratio, hand):
    assert loop.decibels(ratio) == pytest.approx(hand, abs=1e-4)


@LOOP_RUNS
def test_figures_in_db_against_the_runs_powers(segment_runs):
    # Each figure in dB is 10 log10 of a ratio of in-band powers that the runs report
    figures, runs = segment_runs
    powers = {generator: run.inband for generator, run in runs.items()}
    hand = {"inband_gain_db": powers["thermometer"] / powers["second"],
            "first_order_gain_db": powers["thermometer"] / powers["first"],
            "below_first_order_db": powers["first"] / powers["second"]}
    for name, ratio in hand.items():
        print(f"{name}: {figures[name]:.4f} dB, 10 log10 of the powers' ratio {10 * np.log10(ratio):.4f} dB")
        assert figures[name] == pytest.approx(10 * np.log10(ratio), abs=1e-9)


@LOOP_RUNS
def test_printed_peaks_are_the_encoders_own(segment_runs):
    # The encoder run again from reset on the loop's codes must reach the peaks that the loop prints
    figures, runs = segment_runs
    encoder = TreeEncoder(32, "second")
    encoder.encode(runs["second"].codes)
    peaks = tuple(int(peak) for peak in encoder.peaks)
    print(f"encoder peaks of u1, u2, u3 {peaks}; printed u1_peak {figures['u1_peak']}, u2_peak {figures['u2_peak']}")
    assert len(set(peaks)) == 3, "the three peaks must differ, so that a peak taken from another state shows"
    assert (figures["u1_peak"], figures["u2_peak"]) == peaks[:2]


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("inf"), float("nan")])
def test_power_ratio_without_a_value_in_db_fails(ratio):
    with pytest.raises(loop.LoopError, match="no value in dB"):
        loop.decibels(ratio)


def test_unknown_generator_fails():
    with pytest.raises(loop.LoopError, match="unknown generator"):
        loop.run(np.ones(32), "fourth", loop.sine(loop.SEGMENT))


def test_relaxed_generator_runs_only_in_the_study():
    with pytest.raises(loop.LoopError, match="breaks the parity restriction"):
        loop.run(np.ones(32), "reversal", loop.sine(loop.SEGMENT))
    result = loop.run(sample_weights(6), "reversal", loop.sine(loop.SEGMENT), relaxed=True)
    assert result.codes.size == loop.SEGMENT


def test_weights_without_mismatch_fail():
    with pytest.raises(loop.LoopError, match="no mismatch"):
        loop.compare(np.ones(32), loop.sine(loop.SEGMENT))


# Planted fault of the loop rows

def test_first_order_patch_turns_second_into_first(tmp_path):
    # Run the copy before and after the patch with one numba cache, which must not keep the old encoder
    root = Path(__file__).resolve().parents[1]
    shutil.copytree(root / "tamdac", tmp_path / "tamdac", ignore=shutil.ignore_patterns("__pycache__"))
    script = ("import numpy as np; from tamdac import loop; from tamdac.encoder import TreeEncoder; "
              "codes = np.random.default_rng(5).integers(0, 33, 5000); "
              "lines = [TreeEncoder(generator=name).encode(codes)[0] for name in ('second', 'first')]; "
              "weights = 1 + 0.00079 * np.random.default_rng(5).standard_normal(32); "
              "print(bool(np.array_equal(*lines)), round(loop.run(weights, 'second').slope, 1))")
    environment = dict(os.environ, PYTHONPATH=str(tmp_path), NUMBA_CACHE_DIR=str(tmp_path / "cache"))

    def answer():
        result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=environment,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        equal, slope = result.stdout.split()
        return equal == "True", float(slope)

    before = answer()
    with open(root / "tests" / "faults" / "first_order.patch") as patch_file:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=patch_file, check=True)
    after = answer()
    print(f"second equals first on 5,000 random codes, loop slope: before {before}, after the patch {after}")
    assert before[0] is False and before[1] > 30
    assert after[0] is True and after[1] < 25
