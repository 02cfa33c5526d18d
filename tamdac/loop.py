# Behavioural modulator

import functools
import math
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy.signal import welch

from tamdac.encoder import (ELEMENT_COUNTS, GENERATORS, RELAXED_GENERATORS, THERMOMETER, TreeEncoder, run_loop,
                            run_loop_compiled)

FCLK = 5.12e6
FBAND = 20e3
LEVELS = 33
RECORD = 2**17
SINE_BIN = 25
AMPLITUDE = 0.5
SEGMENT = 2**14
SLOPE_BAND = (2e3, 20e3)


class LoopError(ValueError):
    pass


def sine(periods, amplitude=AMPLITUDE, cycles=SINE_BIN, record=RECORD, phase=0.0):
    """Coherent sine of `cycles` periods in `record` clock periods, full scale 1."""
    n = np.arange(periods)
    return amplitude * np.sin(2 * np.pi * cycles * n / record + phase)


def modulator_codes(stimulus):
    """Codes 0 to 32 of the second-order 33-level modulator with an ideal DAC.

    Two delaying integrators with feedback to both (a1 = 1, a2 = 2) give the noise
    transfer function (1 - z^-1)^2 and the signal transfer function z^-2. The DAC spans
    -1 to +1 in steps of 1/16.
    """
    half = LEVELS // 2
    first = second = 0.0
    codes = np.empty(len(stimulus), np.int64)
    for n, value in enumerate(stimulus):
        level = min(max(math.floor(second * half + 0.5), -half), half)
        codes[n] = level + half
        feedback = level / half
        first, second = first + value - feedback, second + first - 2 * feedback
    return codes


@dataclass
class LoopRun:
    generator: str
    codes: np.ndarray
    error: np.ndarray
    peaks: tuple

    @functools.cached_property
    def spectrum(self):
        return error_spectrum(self.error)

    @property
    def inband(self):
        return inband_power(*self.spectrum)

    @property
    def slope(self):
        return shaping_slope(*self.spectrum)


def check_weights(weights):
    """The weights as floats of mean one, or an error naming the fault."""
    array = np.asarray(weights, dtype=float)
    if array.ndim != 1 or array.size not in ELEMENT_COUNTS:
        raise LoopError(f"the DAC has 8, 16 or 32 element weights, not {array.size}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise LoopError(f"element weights must be finite and positive: {array}")
    return array / array.mean()


def error_spectrum(error):
    """Welch spectrum of the DAC error, Hann window, segments of 2^14 with half overlap.

    Only the mean of the whole record is removed, because removing each segment's own mean
    adds a false tone at the first bin that is larger than a second-order error there.
    """
    if len(error) < SEGMENT:
        raise LoopError(f"the record of {len(error)} periods is shorter than one segment of {SEGMENT}")
    error = np.asarray(error, dtype=float)
    return welch(error - error.mean(), fs=FCLK, window="hann", nperseg=SEGMENT, detrend=False)


def inband_power(frequency, density):
    """Power of a one-sided spectrum from its first bin to 20 kHz."""
    band = (frequency > 0) & (frequency <= FBAND)
    return float(density[band].sum() * (frequency[1] - frequency[0]))


def shaping_slope(frequency, density):
    """Least-squares slope of the spectrum in dB against log frequency over 2 to 20 kHz."""
    band = (frequency >= SLOPE_BAND[0]) & (frequency <= SLOPE_BAND[1])
    values = density[band]
    if not np.all(values > 0):
        raise LoopError("the error spectrum has an empty bin between 2 and 20 kHz, so it has no slope")
    return float(np.polyfit(np.log10(frequency[band]), 10 * np.log10(values), 1)[0])


def run(weights, generator, stimulus=None, compiled=True, relaxed=False):
    """One loop run with the given weights, through the tree or in thermometer order.

    relaxed=True also accepts the study's generators that break the parity restriction.
    """
    normal = check_weights(weights)
    if stimulus is None:
        stimulus = sine(RECORD)
    stimulus = np.ascontiguousarray(stimulus, dtype=float)
    if generator == "thermometer":
        kind, encoder = THERMOMETER, TreeEncoder(normal.size, "fixed")
    elif generator in GENERATORS or (relaxed and generator in RELAXED_GENERATORS):
        encoder = TreeEncoder(normal.size, generator, relaxed=relaxed)
        kind = encoder.kind
    elif generator in RELAXED_GENERATORS:
        raise LoopError(f"generator {generator!r} breaks the parity restriction and only runs in the encoder study")
    else:
        raise LoopError(f"unknown generator {generator!r}; choose thermometer or one of {', '.join(GENERATORS)}")
    codes = np.zeros(stimulus.size, np.int64)
    error = np.zeros(stimulus.size)
    loop = run_loop_compiled if compiled else run_loop
    loop(stimulus, normal, encoder.layers, kind, encoder.u1, encoder.u2, encoder.u3, encoder.tie, encoder.peaks,
         codes, error)
    return LoopRun(generator, codes, error, tuple(int(peak) for peak in encoder.peaks))


def decibels(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise LoopError(f"a power ratio of {ratio} has no value in dB")
    return 10 * math.log10(ratio)


def compare(weights, stimulus=None):
    """Figures of the second-order and first-order runs against fixed thermometer order."""
    runs = {generator: run(weights, generator, stimulus) for generator in ("second", "first", "thermometer")}
    fixed = runs["thermometer"].inband
    if not fixed > 0:
        raise LoopError("the DAC error in fixed element order is zero, so the weights have no mismatch to shape")
    figures = {
        "inband_gain_db": decibels(fixed / runs["second"].inband),
        "shaping_slope_db_dec": runs["second"].slope,
        "first_order_gain_db": decibels(fixed / runs["first"].inband),
        "first_order_slope_db_dec": runs["first"].slope,
        "below_first_order_db": decibels(runs["first"].inband / runs["second"].inband),
        "u1_peak": runs["second"].peaks[0],
        "u2_peak": runs["second"].peaks[1],
    }
    return figures, runs


def benchmark(repeats=5, seed=1):
    """Print the time of one 2^17-period run of each generator, after compilation."""
    weights = 1 + 0.0011 * np.random.default_rng(seed).standard_normal(32)
    stimulus = sine(RECORD)
    run(weights, "second", stimulus[:SEGMENT])
    for generator in ("second", "first", "thermometer"):
        times = []
        for _ in range(repeats):
            start = time.perf_counter()
            run(weights, generator, stimulus)
            times.append(time.perf_counter() - start)
        print(f"loop: {generator:11s} {RECORD} periods, best {min(times) * 1e3:.0f} ms, "
              f"median {np.median(times) * 1e3:.0f} ms of {repeats} runs")


if __name__ == "__main__":
    benchmark(int(sys.argv[1]) if len(sys.argv) > 1 else 5)
