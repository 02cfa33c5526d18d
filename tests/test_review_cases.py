# Review cases: encoder latency and element mismatch

import numpy as np
import pytest

from tamdac.encoder import thermometer as fixed_order

LEVELS = 33
LSB = 1 / 16
FCLK = 5.12e6
ELEMENTS = 32
TRANSFER_CODES = (0, 1, 7, 8, 9, 15, 16, 17, 23, 24, 25, 31, 32)
TRANSFER_LIMIT_LSB = 0.05


# Loop structure
#
# Two delaying integrators with feedback to both (CIFB, a1 = 1, a2 = 2):
#   x1[n+1] = x1[n] + u[n] - y[n - d]
#   x2[n+1] = x2[n] + x1[n] - 2 y[n - d]
#   v[n] = x2[n],  y[n] = quantize(v[n])
# With d = 0 the loop filter is L1(z) = (2z - 1) / (z - 1)^2, so
# NTF = 1 / (1 + L1) = (1 - z^-1)^2 and STF = z^-2. Each extra period of
# DAC delay d multiplies L1 by z^-1 and adds one state to the loop.

def loop_matrices(delay):
    """Open-loop state update x' = F x + g u + h y and quantizer input v = c x."""
    size = 2 + delay
    feedback = np.zeros((size, size))
    feedback[0, 0] = 1
    feedback[1, 0] = 1
    feedback[1, 1] = 1
    g = np.zeros(size)
    g[0] = 1
    h = np.zeros(size)
    c = np.zeros(size)
    c[1] = 1
    if delay == 0:
        h[:2] = (-1, -2)
    else:
        # Hold the code in a shift register and feed back its last stage
        h[2] = 1
        for stage in range(3, size):
            feedback[stage, stage - 1] = 1
        feedback[0, size - 1] = -1
        feedback[1, size - 1] = -2
    return feedback, g, h, c


def quantize(value):
    code = np.clip(np.floor(value / LSB + 0.5), -(LEVELS // 2), LEVELS // 2)
    return code * LSB


def run_loop(delay, periods=4096, seed=1):
    feedback, g, h, c = loop_matrices(delay)

    # Build the -6 dBFS sine, bin 25 of a 2^17 record (976.6 Hz)
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 2 * np.pi)
    frequency = 25 * FCLK / 2**17
    time = np.arange(periods) / FCLK
    stimulus = 0.5 * np.sin(2 * np.pi * frequency * time + phase)

    # Step the loop and record the quantizer input
    state = np.zeros(len(g))
    quantizer_input = np.empty(periods)
    for n in range(periods):
        value = c @ state
        quantizer_input[n] = value
        state = feedback @ state + g * stimulus[n] + h * quantize(value)
    return quantizer_input


# Case 1, encoder latency

def characteristic_from_filter(delay):
    """z^d (z - 1)^2 + (2z - 1), from 1 + z^-d L1(z) = 0."""
    shift = np.zeros(delay + 1)
    shift[0] = 1
    return np.polyadd(np.polymul(shift, [1, -2, 1]), [2, -1])


@pytest.mark.parametrize("delay", [0, 1])
def test_characteristic_polynomial_matches_state_update(delay):
    # Close the loop with unit quantizer gain and compare both derivations
    feedback, g, h, c = loop_matrices(delay)
    closed = feedback + np.outer(h, c)
    from_states = np.poly(closed)
    from_filter = characteristic_from_filter(delay)
    print(f"delay {delay}: states {np.round(from_states, 12) + 0.0}, "
          f"filter {from_filter}")
    assert np.allclose(from_states, from_filter, atol=1e-12)


def test_extra_encoder_delay_moves_poles_outside_unit_circle():
    # Check the delay-free loop
    direct = characteristic_from_filter(0)
    assert list(direct) == [1, 0, 0]
    direct_roots = np.roots(direct)
    print(f"no delay: roots {direct_roots}")
    assert np.all(np.abs(direct_roots) < 1e-9)

    # Check the loop with one register more
    late = characteristic_from_filter(1)
    assert list(late) == [1, -2, 3, -1]
    late_roots = np.roots(late)
    print(f"one delay: roots {late_roots}, magnitudes {np.abs(late_roots)}")
    real = late_roots[np.abs(late_roots.imag) < 1e-9].real
    pair = late_roots[np.abs(late_roots.imag) >= 1e-9]
    assert len(real) == 1 and len(pair) == 2
    assert real[0] == pytest.approx(0.43, abs=0.01)
    assert np.abs(pair) == pytest.approx([1.52, 1.52], abs=0.01)


def test_extra_encoder_delay_overloads_quantizer():
    # Allow half an LSB past the outer levels before calling it overload
    full_range = 1 + LSB / 2

    # Run both loops on the same stimulus
    peaks = {}
    for delay in (0, 1):
        magnitude = np.abs(run_loop(delay))
        peaks[delay] = magnitude.max()
        over = np.flatnonzero(magnitude > full_range)
        first = f"first overload at period {over[0]}" if len(over) else "no overload"
        print(f"delay {delay}: largest quantizer input {peaks[delay]:.4g} "
              f"(range {full_range:.4f}), {first}")

    assert peaks[0] <= full_range
    assert peaks[1] > full_range


# Case 2, systematic element mismatch

def thermometer(codes, elements=ELEMENTS):
    return fixed_order(codes, elements).astype(bool)


def transfer_error_lsb(actual, predicted, codes, selection):
    """Largest transfer difference in LSB after removing the mean offset.

    The feedback capacitance is 32 nominal units, so one LSB (full-scale
    span over 32) is one nominal unit weight.
    """
    actual = np.asarray(actual, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    codes = np.asarray(codes)
    selection = np.asarray(selection)

    # Reject garbled input
    if actual.shape != (ELEMENTS,) or predicted.shape != (ELEMENTS,):
        raise ValueError("weights must have one value for each of 32 elements")
    if not (np.all(np.isfinite(actual)) and np.all(np.isfinite(predicted))):
        raise ValueError("weights must be finite")
    if codes.ndim != 1 or len(codes) == 0:
        raise ValueError("codes must be a non-empty list")
    if np.any(codes < 0) or np.any(codes > ELEMENTS):
        raise ValueError(f"codes must lie in 0..{ELEMENTS}")
    if selection.shape != (len(codes), ELEMENTS) or selection.dtype != bool:
        raise ValueError("selection must hold one row of 32 flags for each code")
    if np.any(selection.sum(axis=1) != codes):
        raise ValueError("each code must select exactly that many elements")

    # Compare differential outputs in LSB
    def output(weights):
        return selection @ weights - weights.sum() / 2

    difference = output(actual) - output(predicted)
    difference -= difference.mean()
    return float(np.max(np.abs(difference)))


def heavy_array():
    weights = np.ones(ELEMENTS)
    weights[8:12] = 1.05
    return weights


def test_extracted_prediction_reads_zero():
    weights = heavy_array()
    figure = transfer_error_lsb(weights, weights.copy(), TRANSFER_CODES,
                                thermometer(TRANSFER_CODES))
    print(f"extracted weights: {figure:.3g} LSB")
    assert figure < 1e-9


def test_mean_weight_prediction_misses_the_row():
    weights = heavy_array()
    common = np.full(ELEMENTS, weights.mean())
    figure = transfer_error_lsb(weights, common, TRANSFER_CODES,
                                thermometer(TRANSFER_CODES))

    # Each element is off the mean by 0.05 - 0.2/32 (heavy) or -0.2/32, so
    # at code k the raw error is 0.05 (heavy elements on) - k/160. Over the
    # 13 codes that is (0, -1, -7, -8, -1, 17, 16, 15, 9, 8, 7, 1, 0)/160
    # with mean 56/13/160, and the largest residue is at code 15:
    # (17 - 56/13)/160 = 165/2080 = 0.0793 LSB (0.1 LSB at code 16 before
    # the offset is removed).
    hand = 165 / 2080
    print(f"mean weight {weights.mean():.5f}: {figure:.5f} LSB "
          f"(hand {hand:.5f}, limit {TRANSFER_LIMIT_LSB})")
    assert figure >= TRANSFER_LIMIT_LSB
    assert figure == pytest.approx(hand, rel=0.10)


# Transfer figure at the limit

def single_error(index, error):
    """One element off its prediction by `error`; the figure is 12/13 of it."""
    weights = np.ones(ELEMENTS)
    weights[index] += error
    return weights


@pytest.mark.parametrize("target, inside", [(0.051, False), (0.049, True)])
@pytest.mark.parametrize("index, sign", [(31, 1), (31, -1), (0, 1), (0, -1)])
def test_transfer_error_at_limit(target, inside, index, sign):
    # Element 31 is on only at code 32 and element 0 at every code but 0,
    # so the worst code is the last or the first in the list
    weights = single_error(index, sign * target * 13 / 12)
    figure = transfer_error_lsb(weights, np.ones(ELEMENTS), TRANSFER_CODES,
                                thermometer(TRANSFER_CODES))
    print(f"element {index}, sign {sign:+d}: {figure:.6f} LSB")
    assert figure == pytest.approx(target, abs=1e-12)
    assert (figure <= TRANSFER_LIMIT_LSB) == inside


def test_transfer_error_picks_larger_of_unequal_errors():
    # Pair elements 7 and 8 so only code 8 sees their error, and let
    # element 31 carry a second error seen only at code 32
    small, large = 0.02, 0.06
    for at_code_8, at_code_32 in ((large, small), (small, large)):
        weights = np.ones(ELEMENTS)
        weights[7] += at_code_8
        weights[8] -= at_code_8
        weights[31] += at_code_32
        figure = transfer_error_lsb(weights, np.ones(ELEMENTS), TRANSFER_CODES,
                                    thermometer(TRANSFER_CODES))
        expected = large - (large + small) / 13
        print(f"code 8 error {at_code_8}, code 32 error {at_code_32}: "
              f"{figure:.6f} LSB (expected {expected:.6f})")
        assert figure == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("short_actual", "32 elements"),
    ("long_predicted", "32 elements"),
    ("code_above", "0..32"),
    ("code_below", "0..32"),
    ("nan_weight", "finite"),
    ("selection_count", "exactly"),
    ("selection_shape", "one row"),
])
def test_transfer_error_rejects_garbled_input(case, message):
    actual = np.ones(ELEMENTS)
    predicted = np.ones(ELEMENTS)
    codes = list(TRANSFER_CODES)
    selection = thermometer(codes)

    # Garble one input
    if case == "short_actual":
        actual = np.ones(ELEMENTS - 1)
    elif case == "long_predicted":
        predicted = np.ones(ELEMENTS + 1)
    elif case == "code_above":
        codes[-1] = 33
        selection = thermometer(codes, ELEMENTS + 1)[:, :ELEMENTS]
    elif case == "code_below":
        codes[0] = -1
    elif case == "nan_weight":
        actual[5] = np.nan
    elif case == "selection_count":
        selection[6, 0] = False
    elif case == "selection_shape":
        selection = selection[:, :ELEMENTS - 1]

    print(f"garbled input: {case}")
    with pytest.raises(ValueError, match=message):
        transfer_error_lsb(actual, predicted, codes, selection)
