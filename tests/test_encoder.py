# Encoder model

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from tamdac import study
from tamdac.encoder import (
    GENERATORS, LFSR_BITS, REVERSAL_THRESHOLD, U1_LIMIT, U2_LIMIT, U2_WEIGHT, U3_LIMIT, EncoderError, TreeEncoder,
    dithered_sign, signed_width, split, thermometer, verilog_parameters,
)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import encoder_cases  # noqa: E402

GENERATOR_NAMES = tuple(GENERATORS)
STEPS_OF_TWO = ("second", "reversal", "reversal_dither", "double_step")
REVERSING = ("second", "reversal")


def block_values(encoder, lines):
    """Input, upper and lower output of every block on every cycle, summed from the lines."""
    cycles = lines.shape[0]
    upper = np.zeros((cycles, encoder.blocks), np.int64)
    lower = np.zeros((cycles, encoder.blocks), np.int64)
    for block in range(encoder.blocks):
        high, low = encoder.children(block)
        upper[:, block] = lines[:, list(high)].sum(axis=1)
        lower[:, block] = lines[:, list(low)].sum(axis=1)
    return upper + lower, upper, lower


def check_tree_rules(encoder, codes, lines, signs):
    """Number conservation, bounds and parity for every block on every cycle.

    Generators with steps of two may take s = -2 or +2 on an even input, which the bounds
    limit to inputs from 2 to 2^k - 2. The others keep s = 0 on every even input.
    """
    assert np.array_equal(lines.sum(axis=1), codes), "the lines do not add up to the code"
    inputs, upper, lower = block_values(encoder, lines)
    assert np.array_equal(inputs[:, 0], codes)
    for block in range(encoder.blocks):
        half = 1 << (encoder.layer(block) - 1)
        assert np.all((upper[:, block] >= 0) & (upper[:, block] <= half)), f"block {block} upper out of range"
        assert np.all((lower[:, block] >= 0) & (lower[:, block] <= half)), f"block {block} lower out of range"
    assert np.array_equal(upper - lower, signs), "s is not the difference of the outputs"
    if encoder.generator in STEPS_OF_TWO:
        assert np.array_equal(np.abs(signs) % 2, inputs % 2), "s breaks the parity rule"
        assert np.abs(signs).max(initial=0) <= 2, "s is larger than two"
    else:
        assert np.array_equal(np.abs(signs), inputs % 2), "s breaks the parity rule"


# Worked branch of the reference paper

def test_block_split_of_the_worked_branch():
    # 17 splits into 9 and 8 with s = +1, and 9 into 4 and 5 with s = -1
    assert split(17, 1) == (9, 8)
    assert split(9, -1) == (4, 5)
    assert split(16, 0) == (8, 8)


def test_second_order_generator_gives_the_worked_branch():
    # Code 2 leaves the layer-4 blocks with u1 = +1, so code 17 then splits as in the paper
    encoder = TreeEncoder()
    lines, signs = encoder.encode([2, 17])
    high, low = encoder.children(0)
    upper_high, upper_low = encoder.children(1)
    row = lines[1]
    print(f"code 17: {row[list(high)].sum()} / {row[list(low)].sum()}, "
          f"then {row[list(upper_high)].sum()} / {row[list(upper_low)].sum()}, s = {signs[1, :2]}")
    assert (row[list(high)].sum(), row[list(low)].sum()) == (9, 8)
    assert (row[list(upper_high)].sum(), row[list(upper_low)].sum()) == (4, 5)
    assert list(signs[1, :2]) == [1, -1]


# Tree rules

@pytest.mark.parametrize("generator", GENERATOR_NAMES)
def test_every_code_from_reset_and_after_use(generator):
    codes = np.arange(33)
    for start in (None, np.random.default_rng(5).integers(0, 33, 101)):
        encoder = TreeEncoder(generator=generator)
        if start is not None:
            encoder.encode(start)
        lines, signs = encoder.encode(codes)
        check_tree_rules(encoder, codes, lines, signs)


@pytest.mark.parametrize("generator", GENERATOR_NAMES)
def test_tree_rules_on_random_codes(generator):
    codes = np.random.default_rng(11).integers(0, 33, 100_000)
    encoder = TreeEncoder(generator=generator)
    lines, signs = encoder.encode(codes)
    print(f"{generator}: {len(codes)} codes, largest |u1|, |u2|, |u3| {encoder.peaks.tolist()}")
    check_tree_rules(encoder, codes, lines, signs)


@pytest.mark.parametrize("elements", (8, 16))
def test_smaller_trees(elements):
    codes = np.random.default_rng(elements).integers(0, elements + 1, 5_000)
    encoder = TreeEncoder(elements)
    assert encoder.blocks == elements - 1
    lines, signs = encoder.encode(codes)
    check_tree_rules(encoder, codes, lines, signs)


def test_tree_shape():
    encoder = TreeEncoder()
    layers = [encoder.layer(block) for block in range(encoder.blocks)]
    assert encoder.blocks == 31
    assert [layers.count(layer) for layer in (5, 4, 3, 2, 1)] == [1, 2, 4, 8, 16]
    assert [list(half) for half in encoder.children(30)] == [[30], [31]]


def test_rule_check_catches_a_step_of_two_from_a_parity_generator():
    # The product rule reverses the input block on the third code, which step_back never may
    codes = np.array([3, 2, 2])
    lines, signs = TreeEncoder().encode(codes)
    assert signs[2, 0] == -2
    check_tree_rules(TreeEncoder(), codes, lines, signs)
    with pytest.raises(AssertionError, match="parity"):
        check_tree_rules(TreeEncoder(generator="step_back"), codes, lines, signs)


def test_rule_check_catches_a_broken_encoding():
    # Swap two lines of one cycle across a block boundary, keeping the count
    codes = np.array([5, 9, 17])
    encoder = TreeEncoder()
    lines, signs = encoder.encode(codes)
    broken = lines.copy()
    on = np.flatnonzero(broken[1])[0]
    off = np.flatnonzero(broken[1] == 0)[-1]
    broken[1, on], broken[1, off] = 0, 1
    with pytest.raises(AssertionError):
        check_tree_rules(encoder, codes, broken, signs)


# Compiled and plain loops

@pytest.mark.parametrize("generator", GENERATOR_NAMES)
def test_compiled_loop_equals_plain_python(generator):
    codes = encoder_cases.read_case(encoder_cases.case_path("loop"))[:3_000]
    compiled, plain = TreeEncoder(generator=generator), TreeEncoder(generator=generator)
    lines, signs = compiled.encode(codes)
    plain_lines, plain_signs = plain.encode(codes, compiled=False)
    assert np.array_equal(lines, plain_lines) and np.array_equal(signs, plain_signs)
    for name in ("u1", "u2", "u3", "tie", "peaks"):
        assert np.array_equal(getattr(compiled, name), getattr(plain, name)), name


# Second-order rule, cycle by cycle

def test_second_order_steps_of_one_block():
    # Code 1 gives the input block an odd input and code 0 an even one
    codes = [1] + [0] * 4 + [1, 1] + [0] * 11
    expected = [1, 0, 0, 0, 0, -1, -1] + [0] * 11
    encoder = TreeEncoder()
    _, signs = encoder.encode(codes)
    assert list(signs[:, 0]) == expected
    assert (encoder.u1[0], encoder.u2[0]) == (-1, 5 - 1 - 11)


@pytest.mark.parametrize("generator", REVERSING)
def test_even_input_reverses_u1_at_the_threshold(generator):
    # Code 3 leaves the input block with u1 = +1, and code 2 then lets u2 climb to the threshold
    codes = [3] + [2] * 8
    encoder = TreeEncoder(generator=generator)
    _, signs = encoder.encode(codes)
    assert REVERSAL_THRESHOLD == 2
    assert list(signs[:, 0]) == [1, 0, -2, 0, 0, 0, 2, 0, 0]
    assert (encoder.u1[0], encoder.u2[0]) == (1, 1)


@pytest.mark.parametrize("code, u1, u2, sign", [
    # one step short of the threshold and on it, for both signs of u1
    (2, 1, 1, 0), (2, 1, 2, -2), (2, -1, -1, 0), (2, -1, -2, 2),
    # u1 and u2 of opposite signs already bring u2 back
    (2, 1, -5, 0), (2, -1, 5, 0),
    # the last even input with room, and the two without
    (30, 1, 2, -2), (30, -1, -2, 2), (0, 1, 9, 0), (32, 1, 9, 0), (32, -1, -9, 0),
    # an odd input steps back whatever u2 is
    (31, 1, 2, -1), (31, -1, -9, 1),
])
@pytest.mark.parametrize("generator", REVERSING)
def test_reversal_of_the_input_block(generator, code, u1, u2, sign):
    encoder = TreeEncoder(generator=generator)
    encoder.u1[0], encoder.u2[0] = u1, u2
    _, signs = encoder.encode([code])
    assert signs[0, 0] == sign
    assert encoder.u1[0] == u1 + sign
    assert encoder.u2[0] == u2 + u1 + sign


@pytest.mark.parametrize("elements", (8, 16, 32))
@pytest.mark.parametrize("generator", REVERSING)
def test_layer_one_blocks_never_reverse(generator, elements):
    # A layer-1 block sees 0, 1 or 2, so an even input never leaves room for a step of two
    encoder = TreeEncoder(elements, generator)
    last = encoder.blocks - 1
    encoder.u1[last], encoder.u2[last] = 1, 9
    _, signs = encoder.encode([elements])
    assert signs[0, last] == 0 and encoder.u1[last] == 1


@pytest.mark.parametrize("drifts", [
    # block 0 drifts to +5 while block 9 drifts to -7, and the other way round
    [((0, 1, 0), (9, -1, -2)), ()],
    [((0, -1, -2), (9, 1, 0)), ()],
    # block 0 drifts to +5 and then to -7, and the other way round
    [((0, 1, 0),), ((0, -1, None),)],
    [((0, -1, -2),), ((0, 1, None),)],
])
def test_peak_is_the_larger_magnitude_in_either_order(drifts):
    # Even codes leave u1 alone, so every block whose u1 is set drifts by it each cycle
    encoder = TreeEncoder()
    for stage, setting in enumerate(drifts):
        for block, u1, u2 in setting:
            encoder.u1[block] = u1
            if u2 is not None:
                encoder.u2[block] = u2
        if setting:
            encoder.encode([0] * (5 if stage == 0 else 12))
    print(f"drifts {drifts}: u2 of blocks 0 and 9 {encoder.u2[0]}, {encoder.u2[9]}, peak {encoder.peaks[1]}")
    assert sorted((encoder.u2[0], encoder.u2[9])) in ([-7, 5], [0, 5], [-7, 0])
    assert encoder.peaks[1] == 7


@pytest.mark.parametrize("stages", [
    # u3 of block 15 runs up to +12 and then u3 of block 30 down to -15, and the other way round
    [(15, 4), (30, -5)],
    [(30, -5), (15, 4)],
])
def test_u3_peak_is_the_larger_magnitude_in_either_order(stages):
    # Code 0 holds u1 at zero, so u3 of a layer-1 block adds its u2 each cycle until u2 is cleared
    encoder = TreeEncoder()
    for block, u2 in stages:
        encoder.u2[block] = u2
        encoder.encode([0] * 3)
        encoder.u2[block] = 0
    print(f"stages {stages}: u3 of blocks 15 and 30 {encoder.u3[[15, 30]].tolist()}, peaks {encoder.peaks.tolist()}")
    assert encoder.u3[[15, 30]].tolist() == [12, -15]
    assert encoder.peaks.tolist() == [0, 5, 15]


def test_tie_alternates_from_reset():
    # The input block sees u1 = u2 = 0 on cycles 0 and 4
    _, signs = TreeEncoder().encode([1, 1, 1, 1, 1, 1])
    assert list(signs[:, 0]) == [1, -1, -1, 1, -1, 1]


# Layer-1 rule of the product

def layer_one_step(u2, u3, tie=0, generator="second", u1=0, code=16):
    """Sign and next state of layer-1 block 20 for one code, from the given state.

    The blocks above layer 1 are at rest, so code 16 gives every layer-1 block an odd input
    and codes 0 and 32 an even one.
    """
    encoder = TreeEncoder(generator=generator)
    encoder.u1[20], encoder.u2[20], encoder.u3[20], encoder.tie[20] = u1, u2, u3, tie
    _, signs = encoder.encode([code])
    assert not signs[0, :15].any(), "a block above layer 1 moved"
    return signs[0, 20], (encoder.u1[20], encoder.u2[20], encoder.u3[20], encoder.tie[20])


@pytest.mark.parametrize("u2, u3, sign", [
    # u3 + 7 u2 at +1 and -1, for both signs of u2
    (1, -6, -1), (1, -8, 1), (-1, 8, -1), (-1, 6, 1),
    # u3 alone, and u2 at its limit against u3 at its own
    (0, 5, -1), (0, -5, 1), (U2_LIMIT, -U3_LIMIT, -1), (-U2_LIMIT, U3_LIMIT, 1),
])
def test_layer_one_sign_drives_u3_plus_weighted_u2_toward_zero(u2, u3, sign):
    drive = u3 + U2_WEIGHT * u2
    chosen, (u1_next, u2_next, u3_next, tie) = layer_one_step(u2, u3)
    print(f"u2 {u2}, u3 {u3}: drive {drive}, s {chosen}")
    assert U2_WEIGHT == 7
    assert chosen == sign == -np.sign(drive)
    assert u1_next == sign and u2_next == max(-U2_LIMIT, min(U2_LIMIT, u2 + sign))
    assert u3_next == max(-U3_LIMIT, min(U3_LIMIT, u3 + u2_next))
    assert tie == 0, "the tie bit moved without a tie"


@pytest.mark.parametrize("u2, u3", [(0, 0), (1, -7), (-1, 7), (-9, 63)])
@pytest.mark.parametrize("tie, sign", [(0, 1), (1, -1)])
def test_layer_one_tie_alternates_at_zero_drive(u2, u3, tie, sign):
    chosen, (u1_next, _, _, tie_next) = layer_one_step(u2, u3, tie)
    assert chosen == sign and u1_next == sign
    assert tie_next == 1 - tie


def test_layer_one_steps_back_whatever_the_drive():
    # u1 not at zero takes s = -u1, and even codes hold u1 at both ends of the range
    assert layer_one_step(5, -60, u1=1)[0] == -1
    assert layer_one_step(-5, 60, u1=-1)[0] == 1
    for code in (0, 32):
        sign, state = layer_one_step(3, 10, u1=1, code=code)
        assert sign == 0 and state[:3] == (1, 4, 14)


@pytest.mark.parametrize("u2, u3, expected", [
    # one step short of the limit, on it and just past it, on both sides
    (1, U3_LIMIT - 2, U3_LIMIT - 1), (1, U3_LIMIT - 1, U3_LIMIT), (2, U3_LIMIT - 1, U3_LIMIT),
    (-1, 2 - U3_LIMIT, 1 - U3_LIMIT), (-1, 1 - U3_LIMIT, -U3_LIMIT), (-2, 1 - U3_LIMIT, -U3_LIMIT),
    # held at the limit, and leaving it as soon as u2 turns
    (U2_LIMIT, U3_LIMIT, U3_LIMIT), (-1, U3_LIMIT, U3_LIMIT - 1), (1, -U3_LIMIT, 1 - U3_LIMIT),
])
def test_layer_one_u3_saturates_at_its_limit(u2, u3, expected):
    # Code 0 holds u1 at zero, so u3 adds u2 once
    sign, (_, u2_next, u3_next, _) = layer_one_step(u2, u3, code=0)
    assert sign == 0 and u2_next == u2
    assert u3_next == expected


def test_layer_one_u3_stops_at_the_limit_over_a_long_ramp():
    # u1 = +1 and -1 in turn over 1,000 even codes each, which would take an unlimited u3 to 500,000
    encoder = TreeEncoder()
    for u1 in (1, -1):
        encoder.u1[15:] = u1
        encoder.encode([0] * 1_000)
        print(f"u1 {u1:+d}: u2 {encoder.u2[15]}, u3 {encoder.u3[15]}, peaks {encoder.peaks.tolist()}")
        assert np.all(encoder.u3[15:] == u1 * U3_LIMIT)
    assert encoder.peaks[2] == U3_LIMIT


@pytest.mark.parametrize("generator", GENERATOR_NAMES)
def test_u3_stays_zero_outside_the_layer_one_blocks_of_the_product(generator):
    # Step one code at a time, because peaks mix the layers
    codes = np.random.default_rng(13).integers(0, 33, 3_000)
    encoder = TreeEncoder(generator=generator)
    without_u3 = encoder.blocks // 2 if generator == "second" else encoder.blocks
    for code in codes:
        encoder.encode([code])
        assert not encoder.u3[:without_u3].any()
    print(f"{generator}: largest |u3| {encoder.peaks[2]}")
    assert (encoder.peaks[2] > 0) == (generator == "second")


def test_second_differs_from_reversal_only_in_a_layer_one_block():
    # Codes 0 and 16 keep the upper blocks at rest and leave every layer-1 block at u2 = -1, u3 = 18,
    # and code 1 then gives block 15 alone an odd input
    codes = [16, 0, 0, 0, 16, 16, 0, 0, 0, 0, 16, 1]
    product, former = TreeEncoder(), TreeEncoder(generator="reversal")
    product_lines, product_signs = product.encode(codes)
    former_lines, former_signs = former.encode(codes)
    differ = np.argwhere(product_signs != former_signs).tolist()
    print(f"second and reversal differ at (cycle, block) {differ}")
    assert differ == [[11, 15]]
    assert (product_signs[11, 15], former_signs[11, 15]) == (-1, 1)
    assert np.argwhere(product_lines != former_lines).tolist() == [[11, 0], [11, 1]]


# Saturation (design review R8)

def largest_states(codes):
    encoder = TreeEncoder()
    encoder.encode(codes)
    return encoder.peaks


@pytest.mark.parametrize("name", ["idle", "sparse", "saturation", "u3_saturation", "idle_sine", "loop"])
def test_states_stay_inside_the_limits_and_the_registers(name):
    peaks = largest_states(encoder_cases.read_case(encoder_cases.case_path(name)))
    print(f"{name}: largest |u1|, |u2|, |u3| {peaks.tolist()}")
    assert len(peaks) == 3
    for peak, limit in zip(peaks, (U1_LIMIT, U2_LIMIT, U3_LIMIT)):
        assert peak <= limit
        width = signed_width(limit)
        assert -(1 << (width - 1)) <= -peak and peak <= (1 << (width - 1)) - 1


def test_idle_input_reverses_instead_of_saturating():
    # Code 16 leaves the input block room to reverse, so u2 turns round before the limit
    encoder = TreeEncoder()
    _, signs = encoder.encode(encoder_cases.idle_codes())
    double_sum = np.cumsum(np.cumsum(signs.astype(np.int64), axis=0), axis=0)
    print(f"idle: largest |double sum of s| {np.abs(double_sum).max()}, peaks {encoder.peaks}")
    assert np.abs(double_sum).max() == encoder.peaks[1] < U2_LIMIT
    assert np.array_equal(double_sum[-1], encoder.u2)


def test_empty_input_saturates_u2():
    # Code 0 leaves no room to reverse, and without saturation u2 of the input block would reach 100,001
    encoder = TreeEncoder()
    _, signs = encoder.encode(np.concatenate(([1], np.zeros(100_000, np.int64))))
    double_sum = np.cumsum(np.cumsum(signs[:, 0].astype(np.int64)))
    print(f"empty: double sum of s {double_sum[-1]}, u2 {encoder.u2[0]}")
    assert double_sum[-1] == 100_001
    assert encoder.u2[0] == U2_LIMIT


def test_register_widths_follow_the_limits():
    assert signed_width(1) == 2 and signed_width(31) == 6 and signed_width(32) == 7
    assert signed_width(63) == 7 and signed_width(64) == 8
    header = (ROOT / "rtl" / "tree_encoder_params.vh").read_text()
    assert header == verilog_parameters(), "rtl/tree_encoder_params.vh is stale; rerun python -m tamdac.encoder"


# Shaping of the switching sequences

def shaped_spectra(generator, codes):
    """Welch spectra of s, u1 and u2 of the input block, with u2 rebuilt from s."""
    _, signs = TreeEncoder(generator=generator).encode(codes)
    sequence = signs[:, 0].astype(float)
    first = np.cumsum(sequence)
    second = np.empty_like(first)
    state = 0.0
    for n, value in enumerate(first):
        state = min(max(state + value, -U2_LIMIT), U2_LIMIT)
        second[n] = state
    estimates = [welch(signal, nperseg=4096) for signal in (sequence, first, second)]
    return estimates[0][0], [spectrum for _, spectrum in estimates], np.abs(second).max()


@pytest.mark.parametrize("generator, order", [("first", 1), ("second", 2)])
def test_sequence_spectrum_rises_with_the_order(generator, order):
    codes = np.random.default_rng(7).integers(0, 33, 2**18)
    frequency, (sequence, first, second), peak = shaped_spectra(generator, codes)
    state = first if order == 1 else second

    # Slope of the low-frequency spectrum of s
    band = (frequency >= 1 / 2000) & (frequency <= 1 / 200)
    slope = np.polyfit(np.log10(frequency[band]), 10 * np.log10(sequence[band]), 1)[0]

    # Level at one frequency against the hand value |1 - z^-1|^(2 order) times the state's spectrum
    index = np.argmin(np.abs(frequency - 1 / 500))
    hand = (2 * np.sin(np.pi * frequency[index])) ** (2 * order) * state[index]
    error_db = 10 * np.log10(sequence[index] / hand)
    print(f"{generator}: slope {slope:.1f} dB/dec, level at f/fclk = {frequency[index]:.5f} "
          f"{error_db:+.2f} dB from hand value")
    assert slope == pytest.approx(20 * order, abs=3)
    assert abs(error_db) < 1
    if order == 2:
        print(f"largest |u2| {peak:.0f}")
        assert peak < U2_LIMIT


def double_sums(name, repeats):
    codes = np.concatenate([encoder_cases.read_case(encoder_cases.case_path(name))] * repeats)
    encoder = TreeEncoder()
    _, signs = encoder.encode(codes)
    double = np.cumsum(np.cumsum(signs.astype(np.int64), axis=0), axis=0)
    print(f"{name} x {repeats}: largest |double sum of s| {np.abs(double).max()}, peaks {encoder.peaks}")
    return encoder, double


def test_first_order_running_sum_stays_bounded():
    codes = np.concatenate([encoder_cases.read_case(encoder_cases.case_path("loop"))] * 8)
    _, signs = TreeEncoder(generator="first").encode(codes)
    running = np.cumsum(signs, axis=0)
    assert running.min() >= 0 and running.max() <= 1


@pytest.mark.parametrize("name", ["loop", "random"])
def test_second_order_double_sum_stays_bounded(name):
    # The double sum equals u2 as long as u2 never saturates
    encoder, double = double_sums(name, 8)
    assert encoder.peaks[1] < U2_LIMIT
    assert np.abs(double).max() <= encoder.peaks[1]
    assert np.array_equal(double[-1], encoder.u2)


def test_second_order_double_sum_stays_bounded_on_the_slow_sine():
    # The former rule saturated here, because long stretches of even inputs let u2 drift
    encoder, double = double_sums("idle_sine", 8)
    assert encoder.peaks[1] < U2_LIMIT
    assert np.abs(double).max() <= encoder.peaks[1]
    assert np.array_equal(double[-1], encoder.u2)


@pytest.mark.xfail(strict=True, reason="listed miss of the former rule step_back: the -6 dBFS sine at 976.6 Hz "
                                       "holds some block inputs even for long stretches, u2 saturates and the "
                                       "double sum of s drifts")
def test_former_rule_double_sum_stays_bounded_on_the_slow_sine():
    codes = np.concatenate([encoder_cases.read_case(encoder_cases.case_path("idle_sine"))] * 8)
    _, signs = TreeEncoder(generator="step_back").encode(codes)
    double = np.cumsum(np.cumsum(signs.astype(np.int64), axis=0), axis=0)
    assert np.abs(double).max() <= 63


# Dithered ties

def test_lfsr_runs_through_every_state_but_one_from_reset():
    # XNOR feedback locks up only in the all-ones state, so the cleared register starts the sequence
    state, seen = 0, set()
    for _ in range((1 << LFSR_BITS) - 1):
        seen.add(state)
        _, state = dithered_sign(0, state)
    assert state == 0
    assert len(seen) == (1 << LFSR_BITS) - 1 and (1 << LFSR_BITS) - 1 not in seen


def test_lfsr_steps_only_on_a_tie():
    assert dithered_sign(3, 5) == (-1, 5)
    assert dithered_sign(-3, 5) == (1, 5)
    assert dithered_sign(0, 0) == (1, 1)
    assert dithered_sign(0, 1)[0] == -1


# Fixed orders

def test_fixed_generator_is_a_static_map():
    codes = np.random.default_rng(2).integers(0, 33, 500)
    encoder = TreeEncoder(generator="fixed")
    lines, _ = encoder.encode(codes)
    table, _ = TreeEncoder(generator="fixed").encode(np.arange(33))
    assert np.array_equal(lines, table[codes])


def test_thermometer_order():
    lines = thermometer([0, 1, 31, 32])
    assert lines.shape == (4, 32)
    assert lines[1, 0] == 1 and lines[1, 1:].sum() == 0
    assert lines[2, :31].all() and lines[2, 31] == 0


# Refusals

@pytest.mark.parametrize("codes, message", [
    ([5, 33], "code 1 is 33, outside 0 to 32"),
    ([-1], "code 0 is -1, outside 0 to 32"),
    ([3.5], "code 0 is 3.5, not an integer"),
    ([float("nan")], "not an integer"),
    (["7"], "code 0 is '7', not an integer"),
    (np.array(["7"]), "must be integers"),
    (np.array([2.0, 3.25]), "code 1 is 3.25, not an integer"),
    ([float("inf")], "not an integer"),
    ([True, 3], "code 0 is True, not an integer"),
    ([None], "code 0 is None, not an integer"),
    ([[1, 2], [3, 4]], "flat sequence"),
])
def test_bad_codes_are_refused(codes, message):
    with pytest.raises(EncoderError, match=message.replace("(", r"\(")):
        TreeEncoder().encode(codes)


def test_code_above_a_smaller_tree_is_refused():
    with pytest.raises(EncoderError, match="code 0 is 9, outside 0 to 8"):
        TreeEncoder(8).encode([9])


@pytest.mark.parametrize("elements", [4, 12, 33, 64, 32.0, True, "32"])
def test_wrong_number_of_lines_is_refused(elements):
    with pytest.raises(EncoderError, match="8, 16 or 32 element lines"):
        TreeEncoder(elements)


@pytest.mark.parametrize("name", ["third", "second_dither"])
def test_unknown_generator_is_refused(name):
    with pytest.raises(EncoderError, match=f"unknown generator '{name}'"):
        TreeEncoder(generator=name)


def test_whole_floats_are_accepted():
    lines, _ = TreeEncoder().encode(np.array([3.0, 17.0]))
    assert list(lines.sum(axis=1)) == [3, 17]


# Command line

def tamdac(*arguments, text=None):
    return subprocess.run([sys.executable, "-m", "tamdac.cli", *arguments], input=text,
                          capture_output=True, text=True, timeout=120, cwd=ROOT)


def test_encode_from_standard_input_and_file(tmp_path):
    result = tamdac("encode", text="2 17\n# comment\n32 0\n")
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()
    assert [row.count("1") for row in rows] == [2, 17, 32, 0]
    assert all(len(row) == 32 and set(row) <= {"0", "1"} for row in rows)
    lines, _ = TreeEncoder().encode([2, 17, 32, 0])
    assert rows == ["".join(map(str, row)) for row in lines]

    path = tmp_path / "codes.txt"
    path.write_text("2\n17\n32\n0\n")
    assert tamdac("encode", str(path)).stdout == result.stdout


@pytest.mark.parametrize("generator", ["first", "step_back", "reversal", "reversal_dither"])
def test_encode_smaller_tree_and_other_generators(generator):
    result = tamdac("encode", "--elements", "8", "--generator", generator, text="3 3 4 4 4 4\n")
    assert result.returncode == 0, result.stderr
    lines, _ = TreeEncoder(8, generator).encode([3, 3, 4, 4, 4, 4])
    assert result.stdout.splitlines() == ["".join(map(str, row)) for row in lines]


@pytest.mark.parametrize("arguments, text, message", [
    ((), "1 2 x7\n", "standard input, line 1: 'x7' is not an integer code"),
    ((), "1\n2.5\n", "line 2: '2.5' is not an integer code"),
    ((), "4 33\n", "code 1 is 33, outside 0 to 32"),
    ((), "# nothing\n", "no codes to encode"),
    (("missing.txt",), None, "cannot read missing.txt"),
    (("--elements", "16"), "17\n", "outside 0 to 16"),
])
def test_encode_refuses_bad_input(arguments, text, message):
    result = tamdac("encode", *arguments, text=text)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


# Study helpers

def test_study_weights_have_the_unit_mismatch():
    weights = np.concatenate([study.element_weights(seed) for seed in range(1, 201)])
    sigma = np.std(weights / 2 - 1)
    print(f"element sigma {100 * sigma:.4f} %, expected {100 * study.UNIT_SIGMA / np.sqrt(2):.4f} %")
    assert sigma == pytest.approx(study.UNIT_SIGMA / np.sqrt(2), rel=0.05)
    assert np.array_equal(study.element_weights(3), study.element_weights(3))


@pytest.mark.parametrize("first, second", [(10, 40), (40, 10)])
def test_study_tone_is_the_larger_peak_in_either_order(first, second):
    frequency = np.arange(1, 65) * 312.5
    spectrum = np.ones(64)
    spectrum[first], spectrum[second] = 100.0, 1000.0
    level, where = study.largest_tone(frequency, spectrum)
    assert level == pytest.approx(30.0)
    assert where == frequency[second]


def test_study_tone_skips_the_first_bin():
    spectrum = np.ones(64)
    spectrum[0], spectrum[20] = 1e6, 10.0
    assert study.largest_tone(np.arange(1, 65) * 312.5, spectrum)[0] == pytest.approx(10.0)


@pytest.mark.parametrize("spectrum", [np.ones(1), np.array([1.0, 0.0, 1.0, 1.0])])
def test_study_tone_refuses_a_short_or_empty_spectrum(spectrum):
    with pytest.raises(ValueError):
        study.largest_tone(np.arange(spectrum.size) * 312.5, spectrum)


def test_study_spread_and_refusals():
    assert study.spread([3.0, -1.0, 2.0]) == (-1.0, 2.0, 3.0)
    with pytest.raises(ValueError):
        study.spread([])
    with pytest.raises(ValueError):
        study.spread([1.0, float("nan")])


def test_study_best_rule_keeps_the_slope_floor_in_either_order():
    def row(minimum, slope):
        return {"below_first": (minimum, 0.0, 0.0), "smallest_slope": slope}

    rows = {name: row(-5.0, 35.0) for name in study.RULES}
    rows["double_step"], rows["second"] = row(16.0, 19.0), row(15.0, 38.0)
    assert study.best_rule(rows) == "second"
    rows["double_step"], rows["second"] = row(15.0, 38.0), row(16.0, 19.0)
    assert study.best_rule(rows) == "double_step"
    rows["double_step"]["smallest_slope"] = study.SLOPE_FLOOR - 0.1
    assert study.best_rule(rows) not in ("double_step", "second")
    for name in study.RULES:
        rows[name]["smallest_slope"] = study.SLOPE_FLOOR - 0.1
    assert study.best_rule(rows) is None


def test_study_refuses_a_bad_sample_count():
    with pytest.raises(SystemExit):
        study.main(["--samples", "41"])
    with pytest.raises(SystemExit):
        study.main(["--samples", "0"])
