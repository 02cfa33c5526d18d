# Encoder model

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from tamdac import study
from tamdac.loop import modulator_codes, sine
from tamdac.encoder import (
    DOUBLE_STEP_U1_LIMIT, DOUBLE_STEP_U2_LIMIT, GENERATORS, LFSR_BITS, NEED_WEIGHT, RELAXED_GENERATORS,
    REVERSAL_THRESHOLD, REVERSAL_U2_LIMIT, STEP_BACK_U2_LIMIT, THIRD_U2_WEIGHT, THIRD_U3_LIMIT, U1_LIMIT, U2_LIMIT,
    U2_WEIGHT, WEIGHTED_U1_LIMIT, WEIGHTED_U2_LIMIT, EncoderError, TreeEncoder, dithered_sign, signed_width, split,
    thermometer, verilog_parameters,
)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import encoder_cases  # noqa: E402

GENERATOR_NAMES = tuple(GENERATORS)
RELAXED_NAMES = tuple(RELAXED_GENERATORS)
REVERSING = ("reversal", "reversal_third")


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

    Every generator that tamdac encode offers keeps s = 0 on every even input. The study's
    relaxed generators may take s = -2 or +2 there, which the bounds limit to inputs from 2
    to 2^k - 2.
    """
    assert np.array_equal(lines.sum(axis=1), codes), "the lines do not add up to the code"
    inputs, upper, lower = block_values(encoder, lines)
    assert np.array_equal(inputs[:, 0], codes)
    for block in range(encoder.blocks):
        half = 1 << (encoder.layer(block) - 1)
        assert np.all((upper[:, block] >= 0) & (upper[:, block] <= half)), f"block {block} upper out of range"
        assert np.all((lower[:, block] >= 0) & (lower[:, block] <= half)), f"block {block} lower out of range"
    assert np.array_equal(upper - lower, signs), "s is not the difference of the outputs"
    if encoder.generator in RELAXED_GENERATORS:
        assert np.array_equal(np.abs(signs) % 2, inputs % 2), "s breaks the parity rule"
        assert np.abs(signs).max(initial=0) <= 2, "s is larger than two"
    else:
        assert np.array_equal(np.abs(signs), inputs % 2), "s breaks the parity restriction"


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

@pytest.mark.parametrize("generator", GENERATOR_NAMES + RELAXED_NAMES)
def test_every_code_from_reset_and_after_use(generator):
    codes = np.arange(33)
    for start in (None, np.random.default_rng(5).integers(0, 33, 101)):
        encoder = TreeEncoder(generator=generator, relaxed=True)
        if start is not None:
            encoder.encode(start)
        lines, signs = encoder.encode(codes)
        check_tree_rules(encoder, codes, lines, signs)


@pytest.mark.parametrize("generator", GENERATOR_NAMES + RELAXED_NAMES)
def test_tree_rules_on_random_codes(generator):
    codes = np.random.default_rng(11).integers(0, 33, 100_000)
    encoder = TreeEncoder(generator=generator, relaxed=True)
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


def test_rule_check_catches_a_step_of_two():
    # The relaxed rule reverses the input block on the third code, which no offered generator may
    codes = np.array([3, 2, 2])
    relaxed = TreeEncoder(generator="reversal", relaxed=True)
    lines, signs = relaxed.encode(codes)
    assert signs[2, 0] == -2
    check_tree_rules(relaxed, codes, lines, signs)
    with pytest.raises(AssertionError, match="parity restriction"):
        check_tree_rules(TreeEncoder(), codes, lines, signs)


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

@pytest.mark.parametrize("generator", GENERATOR_NAMES + RELAXED_NAMES)
def test_compiled_loop_equals_plain_python(generator):
    codes = encoder_cases.read_case(encoder_cases.case_path("loop"))[:3_000]
    compiled = TreeEncoder(generator=generator, relaxed=True)
    plain = TreeEncoder(generator=generator, relaxed=True)
    lines, signs = compiled.encode(codes)
    plain_lines, plain_signs = plain.encode(codes, compiled=False)
    assert np.array_equal(lines, plain_lines) and np.array_equal(signs, plain_signs)
    for name in ("u1", "u2", "u3", "tie", "peaks"):
        assert np.array_equal(getattr(compiled, name), getattr(plain, name)), name


# Product rule, cycle by cycle

def test_product_steps_of_one_block():
    # Code 1 gives the input block an odd input and code 0 an even one. On the seventh code the
    # upper child is still ramping away (need 6) and the lower one has just left zero (need 1), so
    # the input block sends the odd share up with s = +1 against its own u2 of 5.
    codes = [1] + [0] * 4 + [1, 1] + [0] * 11
    encoder = TreeEncoder()
    _, signs = encoder.encode(codes)
    assert list(signs[:, 0]) == [1, 0, 0, 0, 0, -1, 1] + [0] * 11
    assert list(signs[:, 1]) == [1] + [0] * 5 + [-1] + [0] * 11
    assert (encoder.u1[0], encoder.u2[0]) == (1, 6 + 11)


def input_block_sign(code, u2=0, children=((0, 0), (0, 0)), grandchildren=(), tie=0, u1=0):
    """Sign of the input block for one code, from the given states of it and of blocks below it."""
    encoder = TreeEncoder()
    encoder.u1[0], encoder.u2[0], encoder.tie[0] = u1, u2, tie
    for block, (child_u1, child_u2) in zip((1, 2), children):
        encoder.u1[block], encoder.u2[block] = child_u1, child_u2
    for block, (child_u1, child_u2) in grandchildren:
        encoder.u1[block], encoder.u2[block] = child_u1, child_u2
    _, signs = encoder.encode([code])
    return int(signs[0, 0]), int(encoder.tie[0])


@pytest.mark.parametrize("code, u2, children, sign", [
    # a ramping upper child (need 4) takes the odd share, by s = +1 for code 1 and s = -1 for code 3
    (1, 0, ((1, 4), (0, 0)), 1), (3, 0, ((1, 4), (0, 0)), -1),
    # the same need on the lower child
    (1, 0, ((0, 0), (-1, -4)), -1), (3, 0, ((0, 0), (-1, -4)), 1),
    # a child whose u1 brings u2 back (need -5) keeps its ramp, so the other child takes the odd share
    (1, 0, ((1, -5), (0, 0)), -1), (3, 0, ((1, -5), (0, 0)), 1),
    # 2 u2 against 3 times a need difference of 4: one step short of the balance and one step past it
    (1, 5, ((1, 4), (0, 0)), 1), (1, 7, ((1, 4), (0, 0)), -1),
    (1, -7, ((0, 0), (1, 4)), 1), (1, -5, ((0, 0), (1, 4)), -1),
    # unequal needs in both orders: upper 4 and lower 2, then upper 2 and lower 4
    (1, 2, ((1, 4), (-1, -2)), 1), (1, 4, ((1, 4), (-1, -2)), -1),
    (1, -2, ((-1, -2), (1, 4)), -1), (1, -4, ((-1, -2), (1, 4)), 1),
    # children at rest leave u2 alone to decide
    (1, 3, ((0, 0), (0, 0)), -1), (3, -3, ((0, 0), (0, 0)), 1),
])
def test_product_weighs_the_needs_of_the_children_against_u2(code, u2, children, sign):
    chosen, _ = input_block_sign(code, u2, children)
    needs = [child_u1 * child_u2 for child_u1, child_u2 in children]
    share = needs[0] - needs[1] if ((code + 1) // 2) % 2 else needs[1] - needs[0]
    drive = U2_WEIGHT * u2 - NEED_WEIGHT * share
    print(f"code {code}, u2 {u2}, needs {needs}: drive {drive}, s {chosen}")
    assert (NEED_WEIGHT, U2_WEIGHT) == (3, 2)
    assert chosen == sign == -np.sign(drive)


@pytest.mark.parametrize("tie, sign", [(0, 1), (1, -1)])
@pytest.mark.parametrize("u2, children", [(0, ((0, 0), (0, 0))), (6, ((1, 4), (0, 0))), (-3, ((1, 2), (1, 4)))])
def test_product_alternates_on_a_balanced_drive(u2, children, tie, sign):
    chosen, tie_next = input_block_sign(1, u2, children, tie=tie)
    assert chosen == sign and tie_next == 1 - tie


@pytest.mark.parametrize("grandchildren, sign", [
    # block 1 at rest passes up half of the larger positive need below it (6 // 2 = 3), in both orders,
    # which outweighs 2 u2 = 8 only when the larger one counts
    (((3, (1, 6)), (4, (-1, -2))), 1),
    (((3, (-1, -2)), (4, (1, 6))), 1),
    # a need of 7 halves to 3, the same
    (((3, (1, 7)), (4, (0, 0))), 1),
    # half of the smaller need alone is 1, which loses to u2
    (((3, (1, 2)), (4, (0, 0))), -1),
    # negative needs below pass nothing up
    (((3, (1, -6)), (4, (-1, 7))), -1),
])
def test_product_reads_the_need_of_a_child_at_rest_from_its_children(grandchildren, sign):
    chosen, _ = input_block_sign(1, 4, ((0, 0), (0, 0)), grandchildren)
    print(f"grandchildren {grandchildren}: s {chosen}")
    assert chosen == sign


def test_product_steps_back_whatever_the_needs():
    for u1 in (1, -1):
        chosen, _ = input_block_sign(1, 9 * u1, ((1, -60), (1, 60)), u1=u1)
        assert chosen == -u1


def test_product_holds_u1_on_even_inputs():
    encoder = TreeEncoder()
    encoder.u1[0], encoder.u2[0] = 1, 5
    encoder.u1[1], encoder.u2[1] = 1, 60
    _, signs = encoder.encode([2, 4, 30, 16])
    assert not signs[:, 0].any()
    assert (encoder.u1[0], encoder.u2[0]) == (1, 9)


def test_tie_alternates_from_reset():
    # Code 16 gives every layer-1 block an odd input, and a layer-1 block has no children
    _, signs = TreeEncoder().encode([16] * 9)
    assert list(signs[:, 15]) == [1, -1, -1, 1, -1, 1, 1, -1, 1]


# Reversal of the relaxed study rules

@pytest.mark.parametrize("generator", REVERSING)
def test_even_input_reverses_u1_at_the_threshold(generator):
    # Code 3 leaves the input block with u1 = +1, and code 2 then lets u2 climb to the threshold
    codes = [3] + [2] * 8
    encoder = TreeEncoder(generator=generator, relaxed=True)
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
    encoder = TreeEncoder(generator=generator, relaxed=True)
    encoder.u1[0], encoder.u2[0] = u1, u2
    _, signs = encoder.encode([code])
    assert signs[0, 0] == sign
    assert encoder.u1[0] == u1 + sign
    assert encoder.u2[0] == u2 + u1 + sign


@pytest.mark.parametrize("elements", (8, 16, 32))
@pytest.mark.parametrize("generator", REVERSING)
def test_layer_one_blocks_never_reverse(generator, elements):
    # A layer-1 block sees 0, 1 or 2, so an even input never leaves room for a step of two
    encoder = TreeEncoder(elements, generator, relaxed=True)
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
    encoder = TreeEncoder(generator="third")
    for block, u2 in stages:
        encoder.u2[block] = u2
        encoder.encode([0] * 3)
        encoder.u2[block] = 0
    print(f"stages {stages}: u3 of blocks 15 and 30 {encoder.u3[[15, 30]].tolist()}, peaks {encoder.peaks.tolist()}")
    assert encoder.u3[[15, 30]].tolist() == [12, -15]
    assert encoder.peaks.tolist() == [0, 5, 15]


# Layer-1 third integrator of the study rule third

def layer_one_step(u2, u3, tie=0, generator="third", u1=0, code=16):
    """Sign and next state of layer-1 block 20 for one code, from the given state.

    The blocks above layer 1 are at rest, so code 16 gives every layer-1 block an odd input
    and codes 0 and 32 an even one.
    """
    encoder = TreeEncoder(generator=generator, relaxed=True)
    encoder.u1[20], encoder.u2[20], encoder.u3[20], encoder.tie[20] = u1, u2, u3, tie
    _, signs = encoder.encode([code])
    assert not signs[0, :15].any(), "a block above layer 1 moved"
    return signs[0, 20], (encoder.u1[20], encoder.u2[20], encoder.u3[20], encoder.tie[20])


@pytest.mark.parametrize("u2, u3, sign", [
    # u3 + 7 u2 at +1 and -1, for both signs of u2
    (1, -6, -1), (1, -8, 1), (-1, 8, -1), (-1, 6, 1),
    # u3 alone, and u2 at its limit against u3 at its own
    (0, 5, -1), (0, -5, 1), (STEP_BACK_U2_LIMIT, -THIRD_U3_LIMIT, -1), (-STEP_BACK_U2_LIMIT, THIRD_U3_LIMIT, 1),
])
def test_layer_one_sign_drives_u3_plus_weighted_u2_toward_zero(u2, u3, sign):
    drive = u3 + THIRD_U2_WEIGHT * u2
    chosen, (u1_next, u2_next, u3_next, tie) = layer_one_step(u2, u3)
    print(f"u2 {u2}, u3 {u3}: drive {drive}, s {chosen}")
    assert THIRD_U2_WEIGHT == 7
    assert chosen == sign == -np.sign(drive)
    assert u1_next == sign and u2_next == max(-STEP_BACK_U2_LIMIT, min(STEP_BACK_U2_LIMIT, u2 + sign))
    assert u3_next == max(-THIRD_U3_LIMIT, min(THIRD_U3_LIMIT, u3 + u2_next))
    assert tie == 0, "the tie bit moved without a tie"


@pytest.mark.parametrize("u2, u3", [(0, 0), (1, -7), (-1, 7), (-9, 63)])
@pytest.mark.parametrize("tie, sign", [(0, 1), (1, -1)])
def test_layer_one_tie_alternates_at_zero_drive(u2, u3, tie, sign):
    chosen, (u1_next, _, _, tie_next) = layer_one_step(u2, u3, tie)
    assert chosen == sign and u1_next == sign
    assert tie_next == 1 - tie


@pytest.mark.parametrize("u2, u3, expected", [
    # one step short of the limit, on it and just past it, on both sides
    (1, THIRD_U3_LIMIT - 2, THIRD_U3_LIMIT - 1), (1, THIRD_U3_LIMIT - 1, THIRD_U3_LIMIT),
    (2, THIRD_U3_LIMIT - 1, THIRD_U3_LIMIT),
    (-1, 2 - THIRD_U3_LIMIT, 1 - THIRD_U3_LIMIT), (-1, 1 - THIRD_U3_LIMIT, -THIRD_U3_LIMIT),
    (-2, 1 - THIRD_U3_LIMIT, -THIRD_U3_LIMIT),
    # held at the limit, and leaving it as soon as u2 turns
    (STEP_BACK_U2_LIMIT, THIRD_U3_LIMIT, THIRD_U3_LIMIT), (-1, THIRD_U3_LIMIT, THIRD_U3_LIMIT - 1),
    (1, -THIRD_U3_LIMIT, 1 - THIRD_U3_LIMIT),
])
def test_layer_one_u3_saturates_at_its_limit(u2, u3, expected):
    # Code 0 holds u1 at zero, so u3 adds u2 once
    sign, (_, u2_next, u3_next, _) = layer_one_step(u2, u3, code=0)
    assert sign == 0 and u2_next == u2
    assert u3_next == expected


@pytest.mark.parametrize("generator", GENERATOR_NAMES + RELAXED_NAMES)
def test_u3_stays_zero_outside_the_layer_one_blocks_of_the_third_integrator(generator):
    # Step one code at a time, because peaks mix the layers
    codes = np.random.default_rng(13).integers(0, 33, 3_000)
    encoder = TreeEncoder(generator=generator, relaxed=True)
    third = generator in ("third", "reversal_third")
    without_u3 = encoder.blocks // 2 if third else encoder.blocks
    for code in codes:
        encoder.encode([code])
        assert not encoder.u3[:without_u3].any()
    print(f"{generator}: largest |u3| {encoder.peaks[2]}")
    assert (encoder.peaks[2] > 0) == third


def test_reversal_third_differs_from_reversal_only_in_a_layer_one_block():
    # Codes 0 and 16 keep the upper blocks at rest and leave every layer-1 block at u2 = -1, u3 = 18,
    # and code 1 then gives block 15 alone an odd input
    codes = [16, 0, 0, 0, 16, 16, 0, 0, 0, 0, 16, 1]
    third = TreeEncoder(generator="reversal_third", relaxed=True)
    former = TreeEncoder(generator="reversal", relaxed=True)
    third_lines, third_signs = third.encode(codes)
    former_lines, former_signs = former.encode(codes)
    differ = np.argwhere(third_signs != former_signs).tolist()
    print(f"reversal_third and reversal differ at (cycle, block) {differ}")
    assert differ == [[11, 15]]
    assert (third_signs[11, 15], former_signs[11, 15]) == (-1, 1)
    assert np.argwhere(third_lines != former_lines).tolist() == [[11, 0], [11, 1]]


# Saturation (design review R8)

def largest_states(codes):
    encoder = TreeEncoder()
    encoder.encode(codes)
    return encoder.peaks


@pytest.mark.parametrize("name", ["idle", "sparse", "saturation", "idle_sine", "loop"])
def test_states_stay_inside_the_limits_and_the_registers(name):
    peaks = largest_states(encoder_cases.read_case(encoder_cases.case_path(name)))
    print(f"{name}: largest |u1|, |u2|, |u3| {peaks.tolist()}")
    assert peaks[2] == 0, "the product keeps no u3"
    for peak, limit in zip(peaks, (U1_LIMIT, U2_LIMIT)):
        assert peak <= limit
        width = signed_width(limit)
        assert -(1 << (width - 1)) <= -peak and peak <= (1 << (width - 1)) - 1


# Largest |u1|, |u2| and |u3| that each rule allows
# A rule that steps u1 back to zero on every odd input keeps it within one, and first order keeps no u2.
RULE_LIMITS = {
    "second": (U1_LIMIT, U2_LIMIT, 0),
    "first": (1, 0, 0),
    "fixed": (0, 0, 0),
    "step_back": (1, STEP_BACK_U2_LIMIT, 0),
    "dither": (1, STEP_BACK_U2_LIMIT, 0),
    "weighted": (WEIGHTED_U1_LIMIT, WEIGHTED_U2_LIMIT, 0),
    "third": (1, STEP_BACK_U2_LIMIT, THIRD_U3_LIMIT),
    "handoff": (1, STEP_BACK_U2_LIMIT, 0),
    "reversal": (1, REVERSAL_U2_LIMIT, 0),
    "reversal_dither": (1, REVERSAL_U2_LIMIT, 0),
    "double_step": (DOUBLE_STEP_U1_LIMIT, DOUBLE_STEP_U2_LIMIT, 0),
    "reversal_third": (1, REVERSAL_U2_LIMIT, THIRD_U3_LIMIT),
}


def test_every_rule_has_its_limits():
    assert sorted(RULE_LIMITS) == sorted(GENERATOR_NAMES + RELAXED_NAMES)


@pytest.mark.parametrize("generator", list(RULE_LIMITS))
def test_every_rule_reaches_its_state_limits_and_stays_inside(generator):
    # The saturation case drives every state of every rule to its limit, so a limit that is passed shows
    largest = np.zeros(3, np.int64)
    for name in ("random", "saturation", "loop", "idle", "sparse", "idle_sine"):
        encoder = TreeEncoder(generator=generator, relaxed=True)
        encoder.encode(encoder_cases.read_case(encoder_cases.case_path(name)))
        print(f"{generator} on {name}: largest |u1|, |u2|, |u3| {encoder.peaks.tolist()}")
        largest = np.maximum(largest, encoder.peaks)
    assert tuple(largest.tolist()) == RULE_LIMITS[generator]


def test_idle_input_saturates_u2():
    # Code 16 is even for every block above layer 1, so the input block holds the u1 that code 17 left
    encoder = TreeEncoder()
    _, signs = encoder.encode(encoder_cases.idle_codes())
    double_sum = np.cumsum(signs[:, 0].astype(np.int64)).cumsum()
    print(f"idle: double sum of s {double_sum[-1]}, u2 {encoder.u2[0]}, peaks {encoder.peaks.tolist()}")
    assert abs(double_sum[-1]) == 100_001
    assert abs(encoder.u2[0]) == U2_LIMIT


def test_empty_input_saturates_u2():
    # Code 0 leaves u1 alone, and without saturation u2 of the input block would reach 100,001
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


def slow_sine_codes():
    # The modulator's codes of the idle_sine case without its idle start, which saturates u2 in every rule
    return np.concatenate([modulator_codes(sine(2**15, 0.5, phase=0.7))] * 8)


def test_product_double_sum_stays_bounded_on_the_slow_sine():
    # The sine holds some block inputs even for long stretches, and the needs of the children turn u2 in time
    encoder = TreeEncoder()
    _, signs = encoder.encode(slow_sine_codes())
    double = np.cumsum(np.cumsum(signs.astype(np.int64), axis=0), axis=0)
    print(f"slow sine x 8: largest |double sum of s| {np.abs(double).max()}, peaks {encoder.peaks.tolist()}")
    assert encoder.peaks[1] < U2_LIMIT
    assert np.abs(double).max() <= encoder.peaks[1]
    assert np.array_equal(double[-1], encoder.u2)


@pytest.mark.xfail(strict=True, reason="listed miss of the former rule step_back: the -6 dBFS sine at 976.6 Hz "
                                       "holds some block inputs even for long stretches, u2 saturates and the "
                                       "double sum of s drifts")
def test_former_rule_double_sum_stays_bounded_on_the_slow_sine():
    _, signs = TreeEncoder(generator="step_back").encode(slow_sine_codes())
    double = np.cumsum(np.cumsum(signs.astype(np.int64), axis=0), axis=0)
    assert np.abs(double).max() <= STEP_BACK_U2_LIMIT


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


@pytest.mark.parametrize("name", ["fourth", "second_dither"])
def test_unknown_generator_is_refused(name):
    with pytest.raises(EncoderError, match=f"unknown generator '{name}'"):
        TreeEncoder(generator=name)


@pytest.mark.parametrize("name", RELAXED_NAMES)
def test_relaxed_generator_is_refused_outside_the_study(name):
    with pytest.raises(EncoderError, match="breaks the parity restriction"):
        TreeEncoder(generator=name)


@pytest.mark.parametrize("code", [5, np.int64(5), np.array(5)], ids=["int", "numpy_int", "zero_dimensional"])
def test_a_single_code_gives_one_row(code):
    lines, signs = TreeEncoder().encode(code)
    print(f"code {code!r}: lines {lines.tolist()}")
    assert lines.shape == (1, 32) and signs.shape == (1, 31)
    assert lines.sum() == 5
    assert thermometer(code).tolist() == [[1] * 5 + [0] * 27]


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


@pytest.mark.parametrize("generator", ["first", "step_back", "third", "handoff"])
def test_encode_smaller_tree_and_other_generators(generator):
    result = tamdac("encode", "--elements", "8", "--generator", generator, text="3 3 4 4 4 4\n")
    assert result.returncode == 0, result.stderr
    lines, _ = TreeEncoder(8, generator).encode([3, 3, 4, 4, 4, 4])
    assert result.stdout.splitlines() == ["".join(map(str, row)) for row in lines]


@pytest.mark.parametrize("arguments, text, message", [
    (("--generator", "reversal"), "3 2 2\n", "invalid choice: 'reversal'"),
    (("--generator", "reversal_third"), "3 2 2\n", "invalid choice: 'reversal_third'"),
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

def write_weights(folder, seeds, text=None):
    for seed in seeds:
        sample = folder / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        weights = 1 + 0.001 * np.random.default_rng(seed).standard_normal(32)
        (sample / "weights.txt").write_text(text or "# element weights\n" + "".join(f"{w:.17e}\n" for w in weights))


def test_study_reads_the_weights_of_every_sample(tmp_path):
    write_weights(tmp_path, range(1, 42))
    weights = study.read_weights(tmp_path)
    assert sorted(weights) == list(range(1, 42))
    assert weights[7].shape == (32,)
    assert weights[7][3] == 1 + 0.001 * np.random.default_rng(7).standard_normal(32)[3]


@pytest.mark.parametrize("seeds, text, message", [
    (range(1, 40), None, "39 samples with weights, at least 40"),
    (list(range(1, 40)) + [41], None, "not 1 to 40"),
    (range(1, 41), "1e-13\n" * 31, "expected 32 finite positive weights, got 31"),
    (range(1, 41), "1e-13\n" * 31 + "nan\n", "finite positive"),
    (range(1, 41), "1e-13\n" * 31 + "-1e-13\n", "finite positive"),
    (range(1, 41), "1e-13\n" * 31 + "1e-13 x\n", "cannot read"),
])
def test_study_refuses_bad_weights(tmp_path, seeds, text, message):
    write_weights(tmp_path, seeds, text)
    with pytest.raises(study.StudyError, match=message):
        study.read_weights(tmp_path)


def test_study_refuses_a_missing_run(tmp_path):
    with pytest.raises(study.StudyError, match="0 samples with weights"):
        study.read_weights(tmp_path / "missing")
    assert study.main(["--weights", str(tmp_path / "missing"), "--output", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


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


@pytest.mark.parametrize("low, high", [(31.0, 34.0), (34.0, 31.0)])
def test_study_block_least_covers_every_run_of_consecutive_seeds(low, high):
    # One dip at sample 50 falls in the blocks starting at 11 to 50, and a smaller one in the last block
    slopes = np.full(100, 40.0)
    slopes[49], slopes[99] = low, high
    assert study.block_least(slopes, 40) == (min(low, high), 40.0)
    slopes[20:49] = slopes[50:80] = 36.0
    assert study.block_least(slopes, 40) == (min(low, high), 36.0)


def test_study_block_least_refuses_too_few_samples():
    with pytest.raises(study.StudyError, match="fewer than one block"):
        study.block_least(np.ones(39), 40)


def test_study_best_rule_takes_the_greatest_least_slope_in_either_order():
    def row(slope, below):
        return {"stimuli": [{"slope": (slope, 0.0, 0.0), "below_first": (below, 0.0, 0.0)}]}

    rows = {name: row(30.0, 0.0) for name in study.RULES + study.RELAXED}
    rows["second"], rows["handoff"] = row(35.1, -1.0), row(33.6, 2.0)
    assert study.best_rule(rows) == "second"
    rows["second"], rows["handoff"] = row(33.6, 2.0), row(35.1, -1.0)
    assert study.best_rule(rows) == "handoff"

    # a tie goes to the larger least in-band gain, and a relaxed rule is never chosen
    rows["second"] = row(35.1, -0.5)
    assert study.best_rule(rows) == "second"
    rows["reversal_third"] = row(45.0, 24.0)
    assert study.best_rule(rows) == "second"


def test_study_refuses_bad_arguments(tmp_path):
    for arguments in (["--samples", "39"], ["--jobs", "0"]):
        with pytest.raises(SystemExit):
            study.main(arguments + ["--weights", str(tmp_path)])


def test_study_refuses_more_samples_than_the_run(tmp_path):
    write_weights(tmp_path, range(1, 41))
    assert study.main(["--weights", str(tmp_path), "--samples", "41", "--output", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("decibels, text", [(5.94, "5.9 dB below first order"), (-1.18, "1.2 dB above first order"),
                                            (0.0, "0.0 dB below first order")])
def test_study_words_a_level_against_first_order(decibels, text):
    assert study.against_first(decibels) == text
