# Verilog encoder against the model

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from tamdac.encoder import U1_LIMIT, U2_LIMIT, TreeEncoder, signed_width

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "tree_encoder_tb.v"
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(ROOT / "tests"))

import encoder_cases  # noqa: E402

# Each fault with the case that must show it and the cycles to run
ENCODER_FAULTS = {
    "swapped_block": ("random", 2_000),
    "u2_limit": ("saturation", None),
    "wrong_share": ("random", 2_000),
}


def program(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def compile_testbench(folder, layers, rtl=RTL):
    output = folder / f"tree_encoder_tb_{layers}.vvp"
    command = [program("iverilog"), "-g2005", "-P", f"tree_encoder_tb.LAYERS={layers}",
               "-I", str(rtl), "-o", str(output), str(rtl / "tree_encoder.v"), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}\n{result.stderr}")
    return output


def read_lines(path, elements):
    """Element lines written by the testbench, d[elements - 1] first on each row."""
    rows = Path(path).read_text().splitlines()
    for number, row in enumerate(rows, 1):
        if len(row) != elements or set(row) - {"0", "1"}:
            raise ValueError(f"{path}, line {number}: expected {elements} binary digits, got {row!r}")
    if not rows:
        return np.zeros((0, elements), np.uint8)
    digits = np.frombuffer("".join(rows).encode(), np.uint8).reshape(len(rows), elements) - ord("0")
    return digits[:, ::-1].copy()


def simulate(compiled, case, folder, elements, limit=None):
    """Lines from the Verilog, with the cycle count that the testbench reports."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = folder / "lines.txt"
    command = [program("vvp"), "-n", str(compiled), f"+codes={case}", f"+lines={lines}"]
    if limit:
        command.append(f"+limit={limit}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    match = re.search(r"^cycles = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise RuntimeError(f"vvp failed on {case}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return read_lines(lines, elements), int(match.group(1))


def first_difference(model, verilog):
    """None when both agree on every cycle, else where they first differ."""
    if model.shape != verilog.shape:
        return f"the model has {model.shape[0]} cycles of {model.shape[1]} lines, the Verilog {verilog.shape}"
    cycles = np.flatnonzero((model != verilog).any(axis=1))
    if cycles.size == 0:
        return None
    cycle = cycles[0]
    return f"cycle {cycle}: lines {np.flatnonzero(model[cycle] != verilog[cycle]).tolist()} differ " \
           f"({cycles.size} cycles differ in all)"


def model_lines(name, limit=None):
    elements = encoder_cases.CASES[name][0]
    codes = encoder_cases.read_case(encoder_cases.case_path(name))
    if limit:
        codes = codes[:limit]
    lines, _ = TreeEncoder(elements).encode(codes)
    return lines


def run_cases(folder, jobs):
    """Run (name, compiled, case, elements, limit) jobs side by side, one folder each."""
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))

    def run(job):
        name, compiled, case, elements, limit = job
        start = time.monotonic()
        try:
            outcome = simulate(compiled, case, folder / name, elements, limit)
        except (RuntimeError, ValueError) as error:
            outcome = error
        print(f"icarus: {name} done in {time.monotonic() - start:.1f} s", flush=True)
        return name, outcome

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(run, jobs))


# The tests that share the compiled testbenches and their runs go to one worker
ICARUS = pytest.mark.xdist_group("encoder_rtl")


@pytest.fixture(scope="module")
def testbenches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("testbenches")
    return {layers: compile_testbench(folder, layers) for layers in (3, 4, 5)}


@pytest.fixture(scope="module")
def verilog_runs(tmp_path_factory, testbenches):
    folder = tmp_path_factory.mktemp("icarus")
    jobs = []
    for name, (elements, _, _) in encoder_cases.CASES.items():
        layers = elements.bit_length() - 1
        jobs.append((name, testbenches[layers], encoder_cases.case_path(name), elements, None))
    for fault, (name, limit) in ENCODER_FAULTS.items():
        copy = folder / f"rtl_{fault}"
        shutil.copytree(RTL, copy / "rtl")
        result = subprocess.run([program("patch"), "-p1", "-d", str(copy), "-i", str(FAULTS / f"{fault}.patch")],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, f"{fault}.patch does not apply:\n{result.stdout}{result.stderr}"
        patched = compile_testbench(copy, 5, copy / "rtl")
        jobs.append((f"fault_{fault}", patched, encoder_cases.case_path(name), 32, limit))
    print(f"icarus: {len(jobs)} runs", flush=True)
    return run_cases(folder, jobs)


# Stimulus

@pytest.mark.parametrize("name", list(encoder_cases.CASES))
def test_case_file_is_current(name):
    path = encoder_cases.case_path(name)
    assert path.exists(), f"{path} is missing; run tests/encoder_cases.py"
    assert path.read_text() == encoder_cases.case_text(name), f"{path} is stale; run tests/encoder_cases.py"


# Cycle-by-cycle comparison

@ICARUS
@pytest.mark.parametrize("name", list(encoder_cases.CASES))
def test_verilog_equals_model(verilog_runs, name):
    outcome = verilog_runs[name]
    if isinstance(outcome, Exception):
        raise outcome
    verilog, cycles = outcome
    model = model_lines(name)
    print(f"{name}: {cycles} cycles compared")
    assert cycles == len(model)
    difference = first_difference(model, verilog)
    assert difference is None, f"{name}: {difference}"


@ICARUS
@pytest.mark.parametrize("fault", list(ENCODER_FAULTS))
def test_planted_fault_is_caught(verilog_runs, fault):
    name, limit = ENCODER_FAULTS[fault]
    outcome = verilog_runs[f"fault_{fault}"]
    if isinstance(outcome, Exception):
        raise outcome
    verilog, _ = outcome
    difference = first_difference(model_lines(name, limit), verilog)
    print(f"{fault}: {difference}")
    assert difference is not None


# Comparison and reading

def test_first_difference_reports_the_earliest_cycle():
    model = np.zeros((10, 32), np.uint8)
    for late, early in ((7, 3), (3, 7)):
        verilog = model.copy()
        verilog[late, 5] = 1
        verilog[early, 9] = 1
        verilog[early, 2] = 1
        assert first_difference(model, verilog).startswith(f"cycle {min(late, early)}:")
    assert "cycles" in first_difference(model, model[:9])
    assert first_difference(model, model.copy()) is None


@pytest.mark.parametrize("text, message", [
    ("0" * 31 + "\n", "expected 32 binary digits"),
    ("0" * 31 + "x\n", "expected 32 binary digits"),
    ("0" * 32 + "\n" + "z" * 32 + "\n", "line 2"),
])
def test_garbled_testbench_output_fails(tmp_path, text, message):
    path = tmp_path / "lines.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_lines(path, 32)


def test_lines_are_read_with_d0_last(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("1" + "0" * 31 + "\n")
    assert np.flatnonzero(read_lines(path, 32)[0]).tolist() == [31]


@ICARUS
@pytest.mark.parametrize("text", ["# header\n5 2\n7 x\n", "40 1\n", "5 0\n", "5\n"])
def test_testbench_refuses_a_garbled_case(tmp_path, testbenches, text):
    case = tmp_path / "case.txt"
    case.write_text(text)
    with pytest.raises(RuntimeError, match="vvp failed"):
        simulate(testbenches[5], case, tmp_path / "run", 32)


@ICARUS
def test_testbench_refuses_a_missing_case(tmp_path, testbenches):
    with pytest.raises(RuntimeError, match="cannot open"):
        simulate(testbenches[5], tmp_path / "missing.txt", tmp_path / "run", 32)


@pytest.mark.parametrize("text", ["# header\n5 2\n7 x\n", "5 1.5\n", "\n"])
def test_case_reader_refuses_garbled_lines(tmp_path, text):
    case = tmp_path / "case.txt"
    case.write_text(text)
    with pytest.raises(ValueError):
        encoder_cases.read_case(case)


# Synthesis

def test_synthesis_keeps_the_derived_register_widths(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    stat = tmp_path / "tree_encoder.stat"
    result = subprocess.run([program("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-c",
                             str(RTL / "tree_encoder_synth.tcl")], cwd=ROOT, env=dict(os.environ, SYNTH_STAT=str(stat)),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"yosys failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    text = stat.read_text()
    counts = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+\S+\s+(sg13g2_\w+)$", text, re.MULTILINE)}
    area = re.search(r"Chip area for module '\\tree_encoder': ([\d.]+)", text)
    assert counts and area, f"cannot read {stat}"
    flops = sum(count for name, count in counts.items() if name.startswith(("sg13g2_dfrbp", "sg13g2_sdf")))
    latches = sum(count for name, count in counts.items() if name.startswith("sg13g2_dl"))
    # Every block keeps u1, u2 and tie
    expected = 31 * (signed_width(U1_LIMIT) + signed_width(U2_LIMIT) + 1)
    print(f"yosys: {sum(counts.values())} cells, {float(area.group(1)):.0f} um2, {flops} flip-flops, {latches} latches")
    assert flops == expected
    assert latches == 0
