# Behavioural modulator

import numpy as np
import pytest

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
