# Block splits of the encode command

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from tamdac.loop import modulator_codes, sine

ROOT = Path(__file__).resolve().parents[1]
EVEN_STEP = ROOT / "tests" / "faults" / "even_step.patch"
ELEMENT_COUNTS = (8, 16, 32)
LISTED = 8

# Broken splits, singular and plural
UNEQUAL_EVEN = "unequal even split"
ODD_NOT_BY_ONE = "odd split not by one"
SUM = "split not summing to its input"
RANGE = "output out of range"
KINDS = {
    UNEQUAL_EVEN: "unequal even splits",
    ODD_NOT_BY_ONE: "odd splits not by one",
    SUM: "splits not summing to their input",
    RANGE: "outputs out of range",
}


@dataclass
class SplitReport:
    """Broken splits of every layer, and the first few as (kind, cycle, block, input, upper, lower)."""

    block_cycles: dict
    counts: dict
    faults: list

    def total(self):
        return sum(sum(kinds.values()) for kinds in self.counts.values())

    def summary(self):
        return [f"layer {layer}: " + ", ".join(f"{count:,} {kind if count == 1 else KINDS[kind]}"
                                               for kind, count in kinds.items())
                + f" of {self.block_cycles[layer]:,} block-cycles" for layer, kinds in self.counts.items()]


def read_rows(output, elements):
    """Selection lines of the encode output, one row of 0 and 1 for each cycle."""
    rows = output.splitlines()
    assert rows, "the encode output has no rows"
    for number, row in enumerate(rows, 1):
        assert len(row) == elements, f"row {number} has {len(row)} lines, not {elements}: {row!r}"
        stray = set(row) - {"0", "1"}
        assert not stray, f"row {number} holds {''.join(sorted(stray))!r}, not only 0 and 1: {row!r}"
    return (np.frombuffer("".join(rows).encode("ascii"), np.uint8).reshape(len(rows), elements) - ord("0")) \
        .astype(np.int64)


def split_report(output, codes, elements=32):
    """Splits of every block, summed from the line groups of the encode output alone.

    Blocks are in heap order: the block at position p of level l drives lines p w to (p + 1) w - 1
    with w = elements / 2^l, its upper output the first half of them. Block 0 takes the code and
    every other block the half of its parent that drives its lines.
    """
    assert elements in ELEMENT_COUNTS, f"the tree drives 8, 16 or 32 lines, not {elements}"
    codes = np.asarray(codes, np.int64)
    lines = read_rows(output, elements)
    cycles = lines.shape[0]
    rows = "row" if cycles == 1 else "rows"
    assert cycles == codes.size, f"the encode output has {cycles:,} {rows} for {codes.size:,} codes"

    layers = elements.bit_length() - 1
    inputs = codes[:, None]
    block_cycles, counts, faults = {}, {}, []
    for level in range(layers):
        layer = layers - level
        groups = 1 << level
        half = 1 << (layer - 1)

        # Sum the two halves of every group
        halves = lines.reshape(cycles, groups, 2, half).sum(axis=3)
        upper, lower = halves[:, :, 0], halves[:, :, 1]

        # Find the broken splits
        odd = inputs % 2 == 1
        broken = {
            UNEQUAL_EVEN: ~odd & (upper != lower),
            ODD_NOT_BY_ONE: odd & (np.abs(upper - lower) != 1),
            SUM: upper + lower != inputs,
            RANGE: (np.minimum(upper, lower) < 0) | (np.maximum(upper, lower) > half),
        }

        # Count the layer and keep its first breaks
        block_cycles[layer] = cycles * groups
        counts[layer] = {kind: int(mask.sum()) for kind, mask in broken.items()}
        for kind, mask in broken.items():
            for cycle, position in np.argwhere(mask)[:LISTED]:
                faults.append((kind, int(cycle), groups - 1 + int(position), int(inputs[cycle, position]),
                               int(upper[cycle, position]), int(lower[cycle, position])))

        inputs = halves.reshape(cycles, 2 * groups)
    faults.sort(key=lambda fault: (fault[1], fault[2]))
    return SplitReport(block_cycles, counts, faults[:LISTED])


def check_splits(output, codes, elements=32, name="encode"):
    """Print the broken splits of each layer and fail on any, listing the first few."""
    report = split_report(output, codes, elements)
    for text in report.summary():
        print(f"{name}: {text}")
    listing = "\n".join(f"  {kind} at cycle {cycle:,}, block {block}: input {x}, upper {upper}, lower {lower}"
                        for kind, cycle, block, x, upper, lower in report.faults)
    total = report.total()
    assert total == 0, f"{name}: {total:,} broken splits, the first:\n{listing}"
    return report


def encode(folder, codes, *options, cwd=ROOT, environment=None):
    """Standard output of `tamdac encode` on a file of the codes."""
    path = folder / "codes.txt"
    path.write_text("\n".join(str(code) for code in codes) + "\n")
    command = " ".join(["tamdac encode", *options])
    print(f"running {command} on {len(codes):,} codes", flush=True)
    result = subprocess.run([sys.executable, "-m", "tamdac.cli", "encode", str(path), *options], cwd=cwd,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"{command} exits with {result.returncode}:\n{result.stderr}"
    return result.stdout


# The tests that read the loop's codes go to one worker
LOOP_CODES = pytest.mark.xdist_group("loop_codes")


@pytest.fixture(scope="module")
def loop_codes():
    # Follow the -6 dBFS sine with a -1 dBFS stretch, which reaches both ends of the code range
    codes = modulator_codes(np.concatenate((sine(2**16, 0.5), sine(2**14, 10 ** (-1 / 20)))))
    print(f"loop codes: {codes.size:,} cycles, codes {codes.min()} to {codes.max()}")
    return codes


# Product

@LOOP_CODES
def test_product_keeps_the_split_rule_on_the_loop_codes(tmp_path, loop_codes):
    check_splits(encode(tmp_path, loop_codes), loop_codes, 32, "encode, 32 lines")


@pytest.mark.parametrize("elements", (8, 16))
def test_smaller_trees_keep_the_split_rule(tmp_path, elements):
    codes = np.random.default_rng(elements).integers(0, elements + 1, 20_000)
    output = encode(tmp_path, codes, "--elements", str(elements))
    check_splits(output, codes, elements, f"encode, {elements} lines")


# Planted step of two

@LOOP_CODES
def test_planted_even_step_fails_the_check(tmp_path, loop_codes):
    # Patch a copy of the package
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "tamdac", copy / "tamdac", ignore=shutil.ignore_patterns("__pycache__"))
    program = shutil.which("patch")
    assert program, "patch is not on PATH"
    result = subprocess.run([program, "-p1", "--fuzz=0", "-d", str(copy), "-i", str(EVEN_STEP)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"{EVEN_STEP.name} does not apply:\n{result.stdout}{result.stderr}"

    # Run the copy with its own numba cache, so no compiled unpatched encoder can serve it
    environment = dict(os.environ, PYTHONPATH=str(copy), NUMBA_CACHE_DIR=str(tmp_path / "numba"))
    output = encode(tmp_path, loop_codes, cwd=copy, environment=environment)
    with pytest.raises(AssertionError, match=f"{UNEQUAL_EVEN} at cycle [0-9,]+, block 5: input [246], ") as failure:
        check_splits(output, loop_codes, 32, "patched encode")
    print(str(failure.value).split("\nassert")[0])

    # Match every break to an even input of block 5 from 2 to 6, summed from lines 16 to 23
    report = split_report(output, loop_codes)
    planted = np.isin(read_rows(output, 32)[:, 16:24].sum(axis=1), (2, 4, 6)).sum()
    print(f"block 5 took {planted:,} even inputs from 2 to 6")
    assert {(kind, block) for kind, _, block, *_ in report.faults} == {(UNEQUAL_EVEN, 5)}
    assert report.total() == report.counts[3][UNEQUAL_EVEN] == planted > 0


# Checker

FULL = "10" * 16
ONE_EVEN_STEP = "1100" + "10" * 14
ODD_BY_THREE = "11100000" + "10001000" * 3


def test_check_passes_valid_rows():
    rows = [FULL, "0" * 32, "1" * 32, "1" + "0" * 31, ("10101000" + "10001000") * 2]
    report = check_splits("\n".join(rows) + "\n", [16, 0, 32, 1, 10], 32, "valid rows")
    assert report.block_cycles == {5: 5, 4: 10, 3: 20, 2: 40, 1: 80}


def test_check_fails_one_unequal_even_split():
    with pytest.raises(AssertionError, match=f"{UNEQUAL_EVEN} at cycle 1, block 7: input 2, upper 2, lower 0"):
        check_splits(f"{FULL}\n{ONE_EVEN_STEP}\n", [16, 16], 32, "one unequal even split")
    report = split_report(f"{FULL}\n{ONE_EVEN_STEP}\n", [16, 16])
    assert report.total() == report.counts[2][UNEQUAL_EVEN] == 1


def test_check_fails_an_odd_input_split_by_three():
    with pytest.raises(AssertionError, match=f"{ODD_NOT_BY_ONE} at cycle 0, block 3: input 3, upper 3, lower 0"):
        check_splits(ODD_BY_THREE, [9], 32, "odd input split by three")
    assert split_report(ODD_BY_THREE, [9]).total() == 1


@pytest.mark.parametrize("output, codes, message", [
    (f"{FULL}\n{FULL[:-1]}\n", [16, 15], "row 2 has 31 lines, not 32"),
    (f"{FULL}\n{FULL}0\n", [16, 16], "row 2 has 33 lines, not 32"),
    (f"{FULL}\n{FULL[:-1]}x\n", [16, 15], "row 2 holds 'x', not only 0 and 1"),
    (f"{FULL}\n{FULL[:-1]}2\n", [16, 15], "row 2 holds '2', not only 0 and 1"),
    (f"{FULL}\n\n{FULL}\n", [16, 0, 16], "row 2 has 0 lines, not 32"),
    ("", [], "the encode output has no rows"),
    ("\n", [0], "row 1 has 0 lines, not 32"),
    (f"{FULL}\n", [16, 16], "the encode output has 1 row for 2 codes"),
    (f"{FULL}\n", [15], f"{SUM} at cycle 0, block 0: input 15, upper 8, lower 8"),
])
def test_check_fails_bad_output(output, codes, message):
    with pytest.raises(AssertionError, match=message) as failure:
        check_splits(output, codes, 32, "bad output")
    print(str(failure.value).splitlines()[0])
