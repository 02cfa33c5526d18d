# Encoder model

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from tamdac.encoder import (
    U1_LIMIT, U2_LIMIT, EncoderError, TreeEncoder, signed_width, split, thermometer, verilog_parameters,
)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import encoder_cases  # noqa: E402

GENERATOR_NAMES = ("second", "first", "fixed")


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
    """Number conservation, bounds and parity for every block on every cycle."""
    assert np.array_equal(lines.sum(axis=1), codes), "the lines do not add up to the code"
    inputs, upper, lower = block_values(encoder, lines)
    assert np.array_equal(inputs[:, 0], codes)
    for block in range(encoder.blocks):
        half = 1 << (encoder.layer(block) - 1)
        assert np.all((upper[:, block] >= 0) & (upper[:, block] <= half)), f"block {block} upper out of range"
        assert np.all((lower[:, block] >= 0) & (lower[:, block] <= half)), f"block {block} lower out of range"
    assert np.array_equal(upper - lower, signs), "s is not the difference of the outputs"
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
    print(f"{generator}: {len(codes)} codes, largest |u1| {encoder.peaks[0]}, |u2| {encoder.peaks[1]}")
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
    for name in ("u1", "u2", "tie", "peaks"):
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


def test_tie_alternates_from_reset():
    # The input block sees u1 = u2 = 0 on cycles 0 and 4
    _, signs = TreeEncoder().encode([1, 1, 1, 1, 1, 1])
    assert list(signs[:, 0]) == [1, -1, -1, 1, -1, 1]


# Saturation (design review R8)

def largest_states(codes):
    encoder = TreeEncoder()
    encoder.encode(codes)
    return encoder.peaks


@pytest.mark.parametrize("name", ["idle", "sparse", "saturation", "idle_sine", "loop"])
def test_states_stay_inside_the_limits_and_the_registers(name):
    peaks = largest_states(encoder_cases.read_case(encoder_cases.case_path(name)))
    print(f"{name}: largest |u1| {peaks[0]}, |u2| {peaks[1]}")
    assert peaks[0] <= U1_LIMIT and peaks[1] <= U2_LIMIT
    for peak, limit in zip(peaks, (U1_LIMIT, U2_LIMIT)):
        width = signed_width(limit)
        assert -(1 << (width - 1)) <= -peak and peak <= (1 << (width - 1)) - 1


def test_idle_input_saturates_u2():
    # Without saturation u2 of the input block would reach 100,000 here
    encoder = TreeEncoder()
    _, signs = encoder.encode(encoder_cases.idle_codes())
    double_sum = np.cumsum(np.cumsum(signs[:, 0]))
    print(f"idle: double sum of s {double_sum[-1]}, u2 {encoder.u2[0]}")
    assert double_sum[-1] == 100_001
    assert encoder.u2[0] == U2_LIMIT


def test_register_widths_follow_the_limits():
    assert signed_width(1) == 2 and signed_width(63) == 7 and signed_width(64) == 8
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


@pytest.mark.xfail(strict=True, reason="listed miss: the -6 dBFS sine at 976.6 Hz holds some block inputs even for "
                                       "long stretches, u2 saturates and the double sum of s drifts")
def test_second_order_double_sum_stays_bounded_on_the_slow_sine():
    encoder, double = double_sums("idle_sine", 8)
    assert np.abs(double).max() <= U2_LIMIT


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


def test_unknown_generator_is_refused():
    with pytest.raises(EncoderError, match="unknown generator 'third'"):
        TreeEncoder(generator="third")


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


def test_encode_smaller_tree_and_first_order():
    result = tamdac("encode", "--elements", "8", "--generator", "first", text="3 3 3\n")
    assert result.returncode == 0, result.stderr
    lines, _ = TreeEncoder(8, "first").encode([3, 3, 3])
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
