# Behavioural modulator

import math

import numpy as np

FCLK = 5.12e6
LEVELS = 33
RECORD = 2**17
SINE_BIN = 25


def sine(periods, amplitude=0.5, cycles=SINE_BIN, record=RECORD, phase=0.0):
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
