# Tree encoder

import math
import numbers

import numpy as np
from numba import njit
from numba.extending import register_jitable

FIXED = 0
FIRST = 1
SECOND = 2
STEP_BACK = 3
WEIGHTED = 4
DOUBLE_STEP = 5
DITHER = 6
REVERSAL_DITHER = 7
REVERSAL = 8
THIRD = 9
HANDOFF = 10
REVERSAL_THIRD = 11

# Generators that keep the parity restriction, which tamdac encode offers
GENERATORS = {
    "second": SECOND,
    "first": FIRST,
    "fixed": FIXED,
    "step_back": STEP_BACK,
    "dither": DITHER,
    "weighted": WEIGHTED,
    "third": THIRD,
    "handoff": HANDOFF,
}

# Generators that take s = +2 or -2 on some even inputs, which only the encoder study runs
RELAXED_GENERATORS = {
    "reversal": REVERSAL,
    "reversal_dither": REVERSAL_DITHER,
    "double_step": DOUBLE_STEP,
    "reversal_third": REVERSAL_THIRD,
}
ELEMENT_COUNTS = (8, 16, 32)

# Fixed thermometer order in the loop, element k on when k < code
THERMOMETER = -1

# Block kind
# tree_step passes each block its generator with the block's layer in the bits above
# LAYER_SHIFT, because a step of two must know how many elements the block drives.
LAYER_SHIFT = 4
GENERATOR_MASK = (1 << LAYER_SHIFT) - 1

# Product rule (second)
# u1 stays within -1 to +1 and u2 saturates at U2_LIMIT. A block at u1 = 0 with an odd input
# chooses s against U2_WEIGHT * u2 - NEED_WEIGHT * (need of the child that would take the odd
# share less that of the other). A block's need is u1 * u2, or at u1 = 0 half the larger
# positive need of its children. The Verilog takes these numbers and its register widths
# from rtl/tree_encoder_params.vh, which is written from this file.
U1_LIMIT = 1
U2_LIMIT = 63
NEED_WEIGHT = 3
U2_WEIGHT = 2

# Study rules
STEP_BACK_U2_LIMIT = 63
WEIGHTED_U1_LIMIT = 2
WEIGHTED_U2_LIMIT = 63
THIRD_U2_WEIGHT = 7
THIRD_U3_LIMIT = 63
HANDOFF_LIMIT = 6
DOUBLE_STEP_WEIGHT = 3
DOUBLE_STEP_THRESHOLD = 6
DOUBLE_STEP_U1_LIMIT = 2
DOUBLE_STEP_U2_LIMIT = 15
REVERSAL_THRESHOLD = 2
REVERSAL_U2_LIMIT = 31
LFSR_BITS = 7


class EncoderError(ValueError):
    pass


def signed_width(limit):
    """Bits of a two's complement register that holds -limit to +limit."""
    return int(limit).bit_length() + 1


@register_jitable
def saturate(value, limit):
    if value > limit:
        return limit
    if value < -limit:
        return -limit
    return value


@register_jitable
def split(x, sign):
    """Upper and lower outputs of a switching block."""
    return (x + sign) // 2, (x - sign) // 2


@register_jitable
def drive_sign(drive, tie):
    """Sign of s that drives `drive` toward zero, and the next tie bit.

    A tie at zero alternates, starting with +1 after reset.
    """
    if drive > 0:
        return -1, tie
    if drive < 0:
        return 1, tie
    return 1 - 2 * tie, 1 - tie


@register_jitable
def dithered_sign(drive, tie):
    """Sign of s that drives `drive` toward zero, with ties taken from a 7-bit LFSR in `tie`.

    The LFSR (x^7 + x^6 + 1) uses XNOR feedback, so the cleared register of the reset is a
    valid state, and it steps only on a tie. Its low bit gives the sign, 0 for +1.
    """
    if drive > 0:
        return -1, tie
    if drive < 0:
        return 1, tie
    feedback = 1 - (((tie >> (LFSR_BITS - 1)) ^ (tie >> (LFSR_BITS - 2))) & 1)
    return 1 - 2 * (tie & 1), ((tie << 1) | feedback) & ((1 << LFSR_BITS) - 1)


@register_jitable
def within(u1, sign, limit):
    """Sign of an odd step, turned round where it would take u1 past the limit."""
    if u1 + sign > limit:
        return -1
    if u1 + sign < -limit:
        return 1
    return sign


@register_jitable
def interior(x, layer):
    """True when an even input leaves room for a step of two in both outputs."""
    return 2 <= x <= (1 << layer) - 2


@register_jitable
def odd_share_need(x, upper_need, lower_need):
    """Need of the child that takes the odd share when s = +1, less that of the other child.

    An odd x gives (x + 1)/2 to the upper output and (x - 1)/2 to the lower one when s = +1,
    and exactly one of the two is odd.
    """
    if ((x + 1) // 2) % 2 == 1:
        return upper_need - lower_need
    return lower_need - upper_need


@register_jitable(inline="always")
def block_sign(kind, x, u1, u2, u3, tie, upper_need, lower_need):
    """Switching sequence of one block for input x, and the block's next u1, u2, u3 and tie.

    `kind` holds the generator in its low bits and the block's layer above LAYER_SHIFT. The
    needs are those of the children at the start of the period, zero in layer 1.
    """
    generator = kind & GENERATOR_MASK
    layer = kind >> LAYER_SHIFT
    odd = x % 2 == 1
    sign = 0

    if generator == FIXED:
        if odd:
            sign = 1
        return sign, u1, u2, u3, tie

    if generator == FIRST:
        if odd:
            sign = 1 if u1 <= 0 else -1
        return sign, u1 + sign, u2, u3, tie

    if generator == WEIGHTED:
        if odd:
            sign, tie = drive_sign(u2 + 2 * u1, tie)
            sign = within(u1, sign, WEIGHTED_U1_LIMIT)
        u1 += sign
        return sign, u1, saturate(u2 + u1, WEIGHTED_U2_LIMIT), u3, tie

    if generator == DOUBLE_STEP:
        drive = u2 + DOUBLE_STEP_WEIGHT * u1
        if odd:
            sign, tie = drive_sign(drive, tie)
            sign = within(u1, sign, DOUBLE_STEP_U1_LIMIT)
        elif interior(x, layer):
            if drive > DOUBLE_STEP_THRESHOLD and u1 - 2 >= -DOUBLE_STEP_U1_LIMIT:
                sign = -2
            elif drive < -DOUBLE_STEP_THRESHOLD and u1 + 2 <= DOUBLE_STEP_U1_LIMIT:
                sign = 2
        u1 += sign
        return sign, u1, saturate(u2 + u1, DOUBLE_STEP_U2_LIMIT), u3, tie

    # The other generators step u1 back to zero on an odd input and otherwise differ in the sign they
    # choose at u1 = 0
    third = (generator == THIRD or generator == REVERSAL_THIRD) and layer == 1
    if odd and u1 != 0:
        sign = -u1
    elif odd and generator == SECOND:
        sign, tie = drive_sign(U2_WEIGHT * u2 - NEED_WEIGHT * odd_share_need(x, upper_need, lower_need), tie)
    elif odd and generator == HANDOFF and abs(u2) <= HANDOFF_LIMIT and upper_need != lower_need:
        sign = 1 if odd_share_need(x, upper_need, lower_need) > 0 else -1
    elif odd and (generator == DITHER or generator == REVERSAL_DITHER):
        sign, tie = dithered_sign(u2, tie)
    elif odd and third:
        sign, tie = drive_sign(u3 + THIRD_U2_WEIGHT * u2, tie)
    elif odd:
        sign, tie = drive_sign(u2, tie)

    # Reverse a u1 that drives u2 away from zero, while the even input leaves room
    relaxed = generator == REVERSAL or generator == REVERSAL_DITHER or generator == REVERSAL_THIRD
    if relaxed and not odd and u1 * u2 >= REVERSAL_THRESHOLD and interior(x, layer):
        sign = -2 * u1
    u1 += sign
    if generator == SECOND:
        limit = U2_LIMIT
    elif relaxed:
        limit = REVERSAL_U2_LIMIT
    else:
        limit = STEP_BACK_U2_LIMIT
    u2 = saturate(u2 + u1, limit)
    if third:
        u3 = saturate(u3 + u2, THIRD_U3_LIMIT)
    return sign, u1, u2, u3, tie


# Let LLVM inline the tree step
# numba's own inlining of it took the first compile of both kernels from about 7 s to 13 s on one
# core and ran no faster.
@register_jitable
def tree_step(code, layers, kind, u1, u2, u3, tie, peaks, nodes, needs, lines, signs):
    """One clock period of the tree: `lines` and `signs` are this period's rows.

    Blocks are numbered in heap order. Block 0 is the input block, and the upper and lower
    outputs of block b feed nodes 2b + 1 and 2b + 2. The last 2^layers nodes are the
    element lines, so the upper output of a block drives the lower-numbered elements.
    """
    blocks = (1 << layers) - 1
    nodes[0] = code
    block_kind = kind | (layers << LAYER_SHIFT)

    # Collect the needs of the product rule from the layer-1 blocks up, before any block steps
    for block in range(blocks - 1 if kind == SECOND else -1, -1, -1):
        if u1[block] != 0:
            needs[block] = u1[block] * u2[block]
        elif 2 * block + 2 < blocks:
            needs[block] = max(0, needs[2 * block + 1], needs[2 * block + 2]) // 2
        else:
            needs[block] = 0

    level_start = 1
    for block in range(blocks):
        # Step one layer down at the first block of every level
        if block == level_start:
            block_kind -= 1 << LAYER_SHIFT
            level_start = 2 * level_start + 1
        x = nodes[block]

        # Read the children's needs, which handoff takes without their own children's share
        upper_need = lower_need = 0
        if 2 * block + 2 < blocks and kind == HANDOFF:
            upper_need = u1[2 * block + 1] * u2[2 * block + 1]
            lower_need = u1[2 * block + 2] * u2[2 * block + 2]
        elif 2 * block + 2 < blocks:
            upper_need, lower_need = needs[2 * block + 1], needs[2 * block + 2]

        # Pass the states by value, because array arguments make every call count references
        sign, u1[block], u2[block], u3[block], tie[block] = block_sign(block_kind, x, u1[block], u2[block],
                                                                       u3[block], tie[block], upper_need,
                                                                       lower_need)
        peaks[0] = max(peaks[0], abs(u1[block]))
        peaks[1] = max(peaks[1], abs(u2[block]))
        peaks[2] = max(peaks[2], abs(u3[block]))
        signs[block] = sign
        nodes[2 * block + 1], nodes[2 * block + 2] = split(x, sign)
    for line in range(blocks + 1):
        lines[line] = nodes[blocks + line]


def run_tree(codes, layers, kind, u1, u2, u3, tie, peaks, lines, signs):
    """Encode `codes`, updating the states of every block and the largest |u1|, |u2| and |u3|."""
    nodes = np.zeros(2 * ((1 << layers) - 1) + 1, np.int64)
    needs = np.zeros((1 << layers) - 1, np.int64)
    for n in range(codes.shape[0]):
        tree_step(codes[n], layers, kind, u1, u2, u3, tie, peaks, nodes, needs, lines[n], signs[n])


run_tree_compiled = njit(cache=True)(run_tree)


def run_loop(stimulus, weights, layers, kind, u1, u2, u3, tie, peaks, codes, error):
    """The modulator with the tree encoder and a DAC of the given element weights.

    The weights have a mean of one, so the DAC spans -1 to +1 and its level for a code lies
    on the straight line through its levels at codes 0 and full scale. `error` receives the
    DAC's departure from that line in units of one element.
    """
    elements = 1 << layers
    half = elements // 2
    nodes = np.zeros(2 * elements - 1, np.int64)
    lines = np.zeros(elements, np.int64)
    signs = np.zeros(elements - 1, np.int64)
    needs = np.zeros(elements - 1, np.int64)
    total = 0.0
    for k in range(elements):
        total += weights[k]

    first = second = 0.0
    for n in range(stimulus.shape[0]):
        # quantize
        level = math.floor(second * half + 0.5)
        level = min(max(level, -half), half)
        code = level + half
        codes[n] = code

        # select the elements
        if kind == THERMOMETER:
            for k in range(elements):
                lines[k] = 1 if k < code else 0
        else:
            tree_step(code, layers, kind, u1, u2, u3, tie, peaks, nodes, needs, lines, signs)
        selected = 0.0
        deviation = 0.0
        for k in range(elements):
            if lines[k] != 0:
                selected += weights[k]
                deviation += weights[k] - 1.0
        error[n] = deviation

        # integrate
        feedback = (2.0 * selected - total) / elements
        first, second = first + stimulus[n] - feedback, second + first - 2.0 * feedback


# The loop lives in this file because numba's cache is keyed on the file that defines a
# function. Kept in tamdac/loop.py, its cache would hold an old copy of the tree step compiled
# into it after this file changed.
run_loop_compiled = njit(cache=True)(run_loop)


def check_codes(codes, elements):
    """The codes as an int64 array, or an error naming the first bad one."""
    # look at each item of a list, since numpy would quietly turn True into 1
    array = codes if isinstance(codes, np.ndarray) else np.asarray(codes, dtype=object)
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise EncoderError(f"codes must be a flat sequence, got shape {array.shape}")
    if array.dtype == bool:
        raise EncoderError("codes must be integers, got booleans")

    # accept whole numbers only
    if array.dtype.kind == "O":
        for index, code in enumerate(array):
            whole = isinstance(code, numbers.Integral) and not isinstance(code, bool)
            if isinstance(code, float) and math.isfinite(code) and code == int(code):
                whole = True
            if not whole:
                raise EncoderError(f"code {index} is {code!r}, not an integer")
    elif array.dtype.kind == "f":
        bad = np.flatnonzero(~np.isfinite(array) | (array != np.round(array)))
        if bad.size:
            raise EncoderError(f"code {bad[0]} is {array[bad[0]].item()!r}, not an integer")
    elif array.dtype.kind not in "iu":
        raise EncoderError(f"codes must be integers, got {array.dtype}")
    array = array.astype(np.int64)

    bad = np.flatnonzero((array < 0) | (array > elements))
    if bad.size:
        raise EncoderError(f"code {bad[0]} is {array[bad[0]]}, outside 0 to {elements}")
    return array


class TreeEncoder:
    """Tree-structured mismatch-shaping encoder with one sequence generator for each block."""

    def __init__(self, elements=32, generator="second", relaxed=False):
        if isinstance(elements, bool) or not isinstance(elements, numbers.Integral) \
                or elements not in ELEMENT_COUNTS:
            raise EncoderError(f"the tree drives 8, 16 or 32 element lines, not {elements!r}")
        if generator in RELAXED_GENERATORS and not relaxed:
            raise EncoderError(f"generator {generator!r} breaks the parity restriction and only runs in the "
                               "encoder study")
        if generator not in GENERATORS and generator not in RELAXED_GENERATORS:
            raise EncoderError(f"unknown generator {generator!r}; choose one of {', '.join(GENERATORS)}")
        self.elements = int(elements)
        self.layers = self.elements.bit_length() - 1
        self.blocks = self.elements - 1
        self.generator = generator
        self.kind = GENERATORS.get(generator, RELAXED_GENERATORS.get(generator))
        self.reset()

    def reset(self):
        """States of the synchronous reset, and the peaks cleared."""
        self.u1 = np.zeros(self.blocks, np.int64)
        self.u2 = np.zeros(self.blocks, np.int64)
        self.u3 = np.zeros(self.blocks, np.int64)
        self.tie = np.zeros(self.blocks, np.int64)
        self.peaks = np.zeros(3, np.int64)

    def layer(self, block):
        """Layer of a block, counted from 1 at the element lines."""
        return self.layers - (block + 1).bit_length() + 1

    def children(self, block):
        """Elements driven by the upper and by the lower output of a block."""
        level = (block + 1).bit_length() - 1
        width = self.elements >> level
        first = (block - ((1 << level) - 1)) * width
        return range(first, first + width // 2), range(first + width // 2, first + width)

    def encode(self, codes, compiled=True):
        """Lines (cycles by elements) and switching sequences (cycles by blocks) of the codes.

        compiled=False runs the same loop as plain Python, which is slow and only serves to
        check the compiled loop.
        """
        codes = check_codes(codes, self.elements)
        lines = np.zeros((codes.size, self.elements), np.uint8)
        signs = np.zeros((codes.size, self.blocks), np.int8)
        run = run_tree_compiled if compiled else run_tree
        run(codes, self.layers, self.kind, self.u1, self.u2, self.u3, self.tie, self.peaks,
            lines, signs)
        return lines, signs


def thermometer(codes, elements=32):
    """Lines of fixed thermometer order, element k on when k < code."""
    codes = check_codes(codes, elements)
    return (np.arange(elements)[None, :] < codes[:, None]).astype(np.uint8)


def verilog_parameters():
    """Text of rtl/tree_encoder_params.vh."""
    drive_limit = U2_WEIGHT * U2_LIMIT + 2 * NEED_WEIGHT * U2_LIMIT
    return "\n".join((
        "// Product rule constants and register widths",
        "// Generated by `python -m tamdac.encoder` from tamdac/encoder.py; edit that file, not this one.",
        f"localparam integer U1_LIMIT = {U1_LIMIT};",
        f"localparam integer U2_LIMIT = {U2_LIMIT};",
        f"localparam integer NEED_WEIGHT = {NEED_WEIGHT};",
        f"localparam integer U2_WEIGHT = {U2_WEIGHT};",
        f"localparam integer U1_WIDTH = {signed_width(U1_LIMIT)};",
        f"localparam integer U2_WIDTH = {signed_width(U2_LIMIT)};",
        f"localparam integer SUM_WIDTH = {signed_width(U2_LIMIT + U1_LIMIT)};",
        f"localparam integer NEED_WIDTH = {signed_width(U1_LIMIT * U2_LIMIT)};",
        f"localparam integer DRIVE_WIDTH = {signed_width(drive_limit)};",
        "",
    ))


if __name__ == "__main__":
    print(verilog_parameters(), end="")
