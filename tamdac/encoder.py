# Tree encoder

import math
import numbers

import numpy as np
from numba import njit
from numba.extending import register_jitable

FIXED = 0
FIRST = 1
SECOND = 2
GENERATORS = {"fixed": FIXED, "first": FIRST, "second": SECOND}
ELEMENT_COUNTS = (8, 16, 32)

# Limits of the second-order states
# u1 never leaves -1 to +1, because a block whose u1 is not zero must step back to zero
# on its next odd input. u2 saturates at U2_LIMIT. The Verilog takes both limits and its
# register widths from rtl/tree_encoder_params.vh, which is written from these numbers.
U1_LIMIT = 1
U2_LIMIT = 63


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
def second_order_sign(u1, u2, tie):
    """Sign of s for an odd input, and the next tie bit.

    A block whose u1 is not zero steps back to zero. Otherwise s takes the sign that drives
    u2 toward zero, and a tie at u2 = 0 alternates, starting with +1 after reset.
    """
    if u1 != 0:
        return -u1, tie
    if u2 > 0:
        return -1, tie
    if u2 < 0:
        return 1, tie
    return 1 - 2 * tie, 1 - tie


@register_jitable
def block_sign(kind, x, u1, u2, tie):
    """Switching sequence of one block for input x, and the block's next u1, u2 and tie."""
    sign = 0
    if x % 2 == 1:
        if kind == FIXED:
            sign = 1
        elif kind == FIRST:
            sign = 1 if u1 <= 0 else -1
        else:
            sign, tie = second_order_sign(u1, u2, tie)

    # integrate the switching sequence
    if kind != FIXED:
        u1 += sign
    if kind == SECOND:
        u2 = saturate(u2 + u1, U2_LIMIT)
    return sign, u1, u2, tie


@register_jitable(inline="always")
def tree_step(code, layers, kind, u1, u2, tie, peaks, nodes, lines, signs):
    """One clock period of the tree: `lines` and `signs` are this period's rows.

    Blocks are numbered in heap order. Block 0 is the input block, and the upper and lower
    outputs of block b feed nodes 2b + 1 and 2b + 2. The last 2^layers nodes are the
    element lines, so the upper output of a block drives the lower-numbered elements.
    """
    blocks = (1 << layers) - 1
    nodes[0] = code
    for block in range(blocks):
        x = nodes[block]
        # Pass the states by value, because array arguments make every call count references
        sign, u1[block], u2[block], tie[block] = block_sign(kind, x, u1[block], u2[block], tie[block])
        peaks[0] = max(peaks[0], abs(u1[block]))
        peaks[1] = max(peaks[1], abs(u2[block]))
        signs[block] = sign
        nodes[2 * block + 1], nodes[2 * block + 2] = split(x, sign)
    for line in range(blocks + 1):
        lines[line] = nodes[blocks + line]


def run_tree(codes, layers, kind, u1, u2, tie, peaks, lines, signs):
    """Encode `codes`, updating the states of every block and the largest |u1| and |u2|."""
    nodes = np.zeros(2 * ((1 << layers) - 1) + 1, np.int64)
    for n in range(codes.shape[0]):
        tree_step(codes[n], layers, kind, u1, u2, tie, peaks, nodes, lines[n], signs[n])


run_tree_compiled = njit(cache=True)(run_tree)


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

    def __init__(self, elements=32, generator="second"):
        if isinstance(elements, bool) or not isinstance(elements, numbers.Integral) \
                or elements not in ELEMENT_COUNTS:
            raise EncoderError(f"the tree drives 8, 16 or 32 element lines, not {elements!r}")
        if generator not in GENERATORS:
            raise EncoderError(f"unknown generator {generator!r}; choose one of {', '.join(GENERATORS)}")
        self.elements = int(elements)
        self.layers = self.elements.bit_length() - 1
        self.blocks = self.elements - 1
        self.generator = generator
        self.reset()

    def reset(self):
        """States of the synchronous reset, and the peaks cleared."""
        self.u1 = np.zeros(self.blocks, np.int64)
        self.u2 = np.zeros(self.blocks, np.int64)
        self.tie = np.zeros(self.blocks, np.int64)
        self.peaks = np.zeros(2, np.int64)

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
        run(codes, self.layers, GENERATORS[self.generator], self.u1, self.u2, self.tie, self.peaks,
            lines, signs)
        return lines, signs


def thermometer(codes, elements=32):
    """Lines of fixed thermometer order, element k on when k < code."""
    codes = check_codes(codes, elements)
    return (np.arange(elements)[None, :] < codes[:, None]).astype(np.uint8)


def verilog_parameters():
    """Text of rtl/tree_encoder_params.vh."""
    return "\n".join((
        "// Second-order state limits",
        "// Generated by `python -m tamdac.encoder` from tamdac/encoder.py; edit that file, not this one.",
        f"localparam integer U1_LIMIT = {U1_LIMIT};",
        f"localparam integer U2_LIMIT = {U2_LIMIT};",
        f"localparam integer U1_WIDTH = {signed_width(U1_LIMIT)};",
        f"localparam integer U2_WIDTH = {signed_width(U2_LIMIT)};",
        f"localparam integer SUM_WIDTH = {signed_width(U2_LIMIT + U1_LIMIT)};",
        "",
    ))


if __name__ == "__main__":
    print(verilog_parameters(), end="")
