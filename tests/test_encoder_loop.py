# Verilog encoder in the modulator loop

import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from tamdac import loop

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "tree_encoder_loop_tb.v"
FAULT = ROOT / "tests" / "faults" / "registered_lines.patch"
ELEMENTS = 32
FAULT_PERIODS = 2**10
SEED = 11

# Element weights
# A sigma of 1 % moves the feedback enough that the codes with a wrong set of selected elements
# part from the right ones within about 50 periods. At the 0.079 % of tests/test_loop.py
# that takes up to 500 periods.
WEIGHT_SIGMA = 0.01

# Amplitude, cycles in 2^17 periods and run length of each sine
# Icarus takes about 0.6 ms a period here, so only the first case runs 2^14 periods.
CASES = {
    "minus_6_dbfs_bin_25": (0.5, loop.SINE_BIN, 2**14),
    "minus_2_dbfs_bin_301": (0.8, 301, 2**12),
}


@dataclass
class VerilogRun:
    codes: np.ndarray
    second_peak: float


def program(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def element_weights():
    return 1 + WEIGHT_SIGMA * np.random.default_rng(SEED).standard_normal(ELEMENTS)


def case_stimulus(name, periods=None):
    amplitude, cycles, length = CASES[name]
    return loop.sine(periods or length, amplitude, cycles)


def model_codes(weights, stimulus):
    # Give the model the raw weights, because it normalises them itself and a second division
    # by a mean that is not exactly one would change them in the last bit
    return loop.run(weights, "second", stimulus).codes


def compile_testbench(folder, rtl=RTL):
    output = folder / "tree_encoder_loop_tb.vvp"
    command = [program("iverilog"), "-g2005", "-I", str(rtl), "-o", str(output), str(rtl / "tree_encoder.v"),
               str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}\n{result.stderr}")
    return output


def write_doubles(path, values):
    """One double a line as the 16 hex digits of its bits."""
    bits = np.ascontiguousarray(values, dtype=np.float64).view(np.uint64)
    Path(path).write_text("".join(f"{word:016x}\n" for word in bits.tolist()))


def read_codes(path, periods):
    rows = Path(path).read_text().splitlines()
    if len(rows) != periods:
        raise ValueError(f"{path} holds {len(rows)} codes, not {periods}")
    for number, row in enumerate(rows, 1):
        if not re.fullmatch(r"[0-9]{1,2}", row) or int(row) > ELEMENTS:
            raise ValueError(f"{path}, line {number}: expected a code of 0 to {ELEMENTS}, got {row!r}")
    return np.array([int(row) for row in rows], np.int64)


def run_testbench(compiled, folder, weights, stimulus, periods):
    """Codes and largest |second| of one run from the given input files."""
    codes = folder / "codes.txt"
    command = [program("vvp"), "-n", str(compiled), f"+weights={weights}", f"+stimulus={stimulus}",
               f"+codes={codes}", f"+periods={periods}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    count = re.search(r"^periods = (\d+)$", result.stdout, re.MULTILINE)
    peak = re.search(r"^second peak = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not count or not peak:
        raise RuntimeError(f"vvp failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    if int(count.group(1)) != periods:
        raise RuntimeError(f"the testbench ran {count.group(1)} periods, not {periods}")
    return VerilogRun(read_codes(codes, periods), float(peak.group(1)))


def simulate(compiled, folder, weights, stimulus):
    folder.mkdir(parents=True, exist_ok=True)
    write_doubles(folder / "weights.hex", loop.check_weights(weights))
    write_doubles(folder / "stimulus.hex", stimulus)
    return run_testbench(compiled, folder, folder / "weights.hex", folder / "stimulus.hex", len(stimulus))


def first_difference(model, verilog):
    """First period where the codes differ, or None."""
    periods = np.flatnonzero(model != verilog)
    return int(periods[0]) if periods.size else None


# The tests that share the compiled testbench and its runs go to one worker
ICARUS = pytest.mark.xdist_group("encoder_loop")


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_tb")
    return compile_testbench(folder)


@pytest.fixture(scope="module")
def verilog_runs(tmp_path_factory, testbench):
    folder = tmp_path_factory.mktemp("loop")

    # Plant the register in a copy of rtl/
    copy = folder / "registered_lines"
    shutil.copytree(RTL, copy / "rtl")
    result = subprocess.run([program("patch"), "-p1", "-d", str(copy), "-i", str(FAULT)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"{FAULT.name} does not apply:\n{result.stdout}{result.stderr}"
    patched = compile_testbench(copy, copy / "rtl")

    # Run the cases and the fault side by side
    jobs = [(name, testbench, case_stimulus(name)) for name in CASES]
    jobs.append(("registered_lines", patched, case_stimulus("minus_6_dbfs_bin_25", FAULT_PERIODS)))
    print(f"icarus loop: {len(jobs)} runs", flush=True)

    def run(job):
        name, compiled, stimulus = job
        start = time.monotonic()
        try:
            outcome = simulate(compiled, folder / name, element_weights(), stimulus)
        except (RuntimeError, ValueError) as error:
            outcome = error
        print(f"icarus loop: {name}, {len(stimulus)} periods in {time.monotonic() - start:.1f} s", flush=True)
        return name, outcome

    with ThreadPoolExecutor(len(jobs)) as pool:
        return dict(pool.map(run, jobs))


def outcome_of(verilog_runs, name):
    outcome = verilog_runs[name]
    if isinstance(outcome, Exception):
        raise outcome
    return outcome


# Closed loop against the Python loop

@ICARUS
@pytest.mark.parametrize("name", list(CASES))
def test_verilog_loop_equals_model(verilog_runs, name):
    verilog = outcome_of(verilog_runs, name)
    model = model_codes(element_weights(), case_stimulus(name))
    difference = first_difference(model, verilog.codes)
    print(f"{name}: {len(verilog.codes)} periods compared, codes {verilog.codes.min()} to {verilog.codes.max()}, "
          f"largest |second| {verilog.second_peak:.3f}, first difference at period {difference}")
    assert len(verilog.codes) == CASES[name][2]
    assert difference is None, f"{name}: the codes first differ at period {difference}"


@pytest.mark.parametrize("name", list(CASES))
def test_codes_depend_on_the_selected_elements(name):
    # Reverse the weights, as a testbench that maps d backwards would
    stimulus = case_stimulus(name)
    weights = element_weights()
    model = model_codes(weights, stimulus)
    others = {
        "ideal DAC": loop.modulator_codes(stimulus),
        "reversed weights": model_codes(weights[::-1], stimulus),
    }
    for label, codes in others.items():
        difference = first_difference(model, codes)
        print(f"{name}: {label} first differs at period {difference}")
        assert difference is not None


@ICARUS
def test_registered_lines_are_caught(verilog_runs):
    verilog = outcome_of(verilog_runs, "registered_lines")
    intact = outcome_of(verilog_runs, "minus_6_dbfs_bin_25")
    model = model_codes(element_weights(), case_stimulus("minus_6_dbfs_bin_25", FAULT_PERIODS))
    difference = first_difference(model, verilog.codes)
    ends = int(np.count_nonzero((verilog.codes == 0) | (verilog.codes == ELEMENTS)))
    print(f"registered_lines: first difference at period {difference} of {len(verilog.codes)}, "
          f"codes {verilog.codes.min()} to {verilog.codes.max()} ({ends} periods at an end level, "
          f"model {model.min()} to {model.max()}), largest |second| {verilog.second_peak:.4g} "
          f"against {intact.second_peak:.3f} without the register")
    assert difference is not None
    assert ends > 0 and 0 < model.min() and model.max() < ELEMENTS


# Refused inputs

GOOD_LINE = "3ff0000000000000\n"


@ICARUS
@pytest.mark.parametrize("weights, stimulus, message", [
    (GOOD_LINE * 31, GOOD_LINE * 8, "holds 31 weights"),
    (GOOD_LINE * 33, GOOD_LINE * 8, "more than 32 weights"),
    (GOOD_LINE * 5 + "3ff000000000000g\n" + GOOD_LINE * 26, GOOD_LINE * 8, "line 6: expected 16 lowercase hex"),
    (GOOD_LINE * 5 + "3ff00000000000000\n" + GOOD_LINE * 26, GOOD_LINE * 8, "line 6: expected 16 lowercase hex"),
    (GOOD_LINE * 5 + "1.0\n" + GOOD_LINE * 26, GOOD_LINE * 8, "line 6: expected 16 lowercase hex"),
    (GOOD_LINE * 5 + "3FF0000000000000\n" + GOOD_LINE * 26, GOOD_LINE * 8, "line 6: expected 16 lowercase hex"),
    (GOOD_LINE * 5 + "7ff8000000000000\n" + GOOD_LINE * 26, GOOD_LINE * 8, "line 6: .* not a finite"),
    (GOOD_LINE * 32, GOOD_LINE * 5, "holds 5 values, not 8"),
    (GOOD_LINE * 32, GOOD_LINE * 9, "more than 8 values"),
    (GOOD_LINE * 32, GOOD_LINE * 2 + "3ff0 000000000000\n" + GOOD_LINE * 5, "line 3: expected 16 lowercase hex"),
    (GOOD_LINE * 32, GOOD_LINE * 2 + "\n" + GOOD_LINE * 5, "line 3: expected 16 lowercase hex"),
    (GOOD_LINE * 32, GOOD_LINE * 7 + GOOD_LINE[:-1], "line 8: expected 16 lowercase hex"),
], ids=["weights_short", "weights_long", "weights_digit", "weights_wide", "weights_decimal", "weights_upper_case",
        "weights_nan", "stimulus_short", "stimulus_long", "stimulus_space", "stimulus_blank", "stimulus_unterminated"])
def test_testbench_refuses_a_garbled_input(tmp_path, testbench, weights, stimulus, message):
    (tmp_path / "weights.hex").write_text(weights)
    (tmp_path / "stimulus.hex").write_text(stimulus)
    with pytest.raises(RuntimeError, match=f"(?s)vvp failed.*{message}"):
        run_testbench(testbench, tmp_path, tmp_path / "weights.hex", tmp_path / "stimulus.hex", 8)


@ICARUS
@pytest.mark.parametrize("missing", ["weights", "stimulus"])
def test_testbench_refuses_a_missing_input(tmp_path, testbench, missing):
    files = {name: tmp_path / f"{name}.hex" for name in ("weights", "stimulus")}
    files["weights"].write_text(GOOD_LINE * 32)
    files["stimulus"].write_text(GOOD_LINE * 8)
    files[missing].unlink()
    with pytest.raises(RuntimeError, match=f"(?s)vvp failed.*cannot open .*{missing}.hex"):
        run_testbench(testbench, tmp_path, files["weights"], files["stimulus"], 8)


@ICARUS
def test_testbench_runs_the_intact_inputs(tmp_path, testbench):
    (tmp_path / "weights.hex").write_text(GOOD_LINE * 32)
    (tmp_path / "stimulus.hex").write_text(GOOD_LINE * 8)
    verilog = run_testbench(testbench, tmp_path, tmp_path / "weights.hex", tmp_path / "stimulus.hex", 8)
    print(f"intact inputs: codes {verilog.codes.tolist()}")
    assert verilog.codes.tolist() == model_codes(np.ones(ELEMENTS), np.ones(8)).tolist()


@pytest.mark.parametrize("text", ["16\n" * 7, "16\n" * 7 + "33\n", "16\n" * 7 + "1x\n"])
def test_garbled_testbench_output_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_codes(path, 8)
