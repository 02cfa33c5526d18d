# Encoder study

import argparse
import datetime
import math
import os
import platform
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from tamdac import loop
from tamdac.encoder import RELAXED_GENERATORS

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "encoder_study.md"
RUN_FOLDER = ROOT / "build" / "signoff" / "dac32.sim.loop" / "spec" / "loop"
COMMAND = "make study"

SLOPE_FLOOR = 30.0
SLOPE_AIM = 33.0
BLOCK = 40
MIN_SAMPLES = 40

# Rules and references
RULES = ("second", "handoff", "third", "step_back", "dither", "weighted")
RELAXED = ("reversal", "reversal_dither", "double_step", "reversal_third")
REFERENCES = ("first", "thermometer")
RULE_TEXT = {
    "second": "Product rule. An odd input steps u1 back to zero. At u1 = 0 a block of layer 2 or above weighs the "
              "need of the child that would take the odd share, less that of the other, against its own u2: "
              "s drives 2 u2 - 3 (need difference) toward zero, and ties alternate. A child's need is its u1 u2, or "
              "at u1 = 0 half the larger positive need of its own children. u2 saturates at 63.",
    "handoff": "step_back, except that a block at u1 = 0 with u2 within -6 to +6 gives the odd share to the child "
               "with the larger u1 u2 when the two differ.",
    "third": "step_back, and a layer-1 block also keeps u3, the sum of u2 (saturated at 63), and at u1 = 0 drives "
             "u3 + 7 u2 toward zero.",
    "step_back": "Former product rule. An odd input steps u1 back to zero, and at u1 = 0 s drives u2 toward zero; "
                 "ties alternate. u2 saturates at 63.",
    "dither": "step_back with ties taken from a 7-bit LFSR in each block.",
    "weighted": "On an odd input s drives u2 + 2 u1 toward zero, u1 stays within -2 to +2 and ties alternate. "
                "u2 saturates at 63.",
    "reversal": "step_back on odd inputs. An even input from 2 to 2^k - 2 reverses u1 (s = -2 u1) when u1 u2 is 2 "
                "or more. u2 saturates at 31.",
    "reversal_dither": "reversal with ties taken from a 7-bit LFSR in each block.",
    "double_step": "On an odd input s drives u2 + 3 u1 toward zero within u1 of -2 to +2. An even input from 2 to "
                   "2^k - 2 takes s = -2 or +2 when u2 + 3 u1 is beyond 6. u2 saturates at 15.",
    "reversal_third": "Product rule before the parity restriction was enforced: reversal in layers 2 to 5, and the "
                      "layer-1 blocks of third.",
}

# Stimuli: amplitude and cycles in 2^17 periods, the product's figures first
STIMULI = (
    ("-6 dBFS, 976.6 Hz", 0.5, 25),
    ("-1 dBFS, 976.6 Hz", 0.89, 25),
    ("-1 dBFS, 15 kHz", 0.89, 384),
    ("-20 dBFS, 976.6 Hz", 0.1, 25),
    ("-60 dBFS, 976.6 Hz", 0.001, 25),
)

# Exploratory runs of 2026-12-21 on the same 500 weights, with a loop kernel outside the repository
EXPLORATION = [
    "Before this run, variants were swept at -6 dBFS with exploratory code that is not in the repository. That "
    "code reproduced the loop of `tamdac/loop.py` with `step_back` exactly, codes and errors bit for bit, and "
    "ran on the same 500 weights. Each figure is the least slope over the 500 samples in dB/dec.",
    "",
    "- `handoff` with other bounds on u2 (1, 2, 3, 4, 5, 7, 8, 10 and 12 in place of 6): 30.0, 32.8, 32.2, 31.5, "
    "33.2, 33.0, 31.5, 31.7 and 32.2, and 32.6 with no bound. The figure moves by a dB/dec from one bound to the "
    "next, so none of them was taken as a margin.",
    "- The weighed choice of `second` with other weights, written as 8 u2 - k (need difference) with the needs "
    "of the children alone: k = 2, 3, 4, 5, 6, 8, 10, 12, 16 and 32 gave 32.9, 34.4, 34.6, 34.4, 35.1, 34.5, "
    "34.9, 35.1, 32.4 and 30.7. With the need passed up by a child at rest, as in the product rule, k = 6, 8 "
    "and 12 gave 35.2, 34.5 and 35.1. k = 12 is the product's 2 u2 - 3 (need difference), and the need passed "
    "up gained about 0.8 dB in band at the median.",
    "- Needs that also count a child at rest by its abs(u2), so that the odd share goes to it: 22.8 to 25.6.",
    "- The limit of u2 under the weighed choice with k = 6 and the needs of the children alone, at 31, 63 and "
    "127: 29.4, 35.1 and 34.7. In `step_back`: 26.4, 29.8 and 27.4.",
    "- A sign chosen by looking ahead: u1 within -2 to +2, and s chosen so that u2 + u1 (g + 1) is smallest, "
    "with g the block's last gap between odd inputs, capped at 8 or 16: 29.6 and 31.6, and 30.3 with a cost on "
    "u1 = 2.",
    "- The third integrator of `third` in layers 1 and 2: 30.3, in every layer: 29.3, and in layer 1 with the "
    "weight of u2 set to the block's last gap: 29.9.",
    "",
    "The product rule, `step_back` and the weights k = 6, 8 and 12 also ran on 500 draws of element weights "
    "with numpy (each element the sum of two units with a spread of 1 % / sqrt(78.5 um2), seeds 10001 to "
    "10500), a set that took part in the choice between those weights. The least slopes there were 35.1 for "
    "the product rule, 29.8 for `step_back`, and 35.0, 34.8 and 34.8 for k = 6, 8 and 12 without the need "
    "passed up.",
]

# Tone search
TONE_HALF_WIDTH = 8
TONE_FIRST_BIN = 2

SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")


class StudyError(ValueError):
    pass


def read_weights(folder):
    """Element weights of every sample of a loop bench run, by seed.

    Each sample's folder holds the weights.txt that the loop bench writes.
    """
    weights = {}
    for path in sorted(Path(folder).glob("tt_sample_*/weights.txt")):
        match = SAMPLE_FOLDER.fullmatch(path.parent.name)
        if not match:
            raise StudyError(f"{path.parent}: not a sample folder of the loop bench")
        try:
            values = np.loadtxt(path, ndmin=1)
        except ValueError as error:
            raise StudyError(f"{path}: cannot read the weights ({error})") from None
        if values.shape != (32,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise StudyError(f"{path}: expected 32 finite positive weights, got {values.size}")
        weights[int(match.group(1))] = values
    if len(weights) < MIN_SAMPLES:
        raise StudyError(f"{folder}: {len(weights)} samples with weights, at least {MIN_SAMPLES} needed; "
                         "run make mc500 first")
    seeds = sorted(weights)
    if seeds != list(range(1, len(seeds) + 1)):
        raise StudyError(f"{folder}: the seeds are not 1 to {len(seeds)}")
    return weights


def sample(seed, weights):
    """Figures of every rule and reference on one mismatch sample, for every stimulus."""
    figures = {}
    for index, (_, amplitude, cycles) in enumerate(STIMULI):
        stimulus = loop.sine(loop.RECORD, amplitude, cycles=cycles)
        for name in REFERENCES + RULES + RELAXED:
            run = loop.run(weights, name, stimulus, relaxed=name in RELAXED_GENERATORS)
            entry = {"inband": run.inband, "slope": run.slope, "peaks": run.peaks}
            if index == 0:
                frequency, density = run.spectrum
                band = (frequency > 0) & (frequency <= loop.FBAND)
                entry["spectrum"] = density[band]
                entry["frequency"] = frequency[band]
            figures[index, name] = entry
    return seed, figures


def spread(values):
    """Minimum, median and maximum."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise StudyError(f"cannot summarise {values}")
    return float(values.min()), float(np.median(values)), float(values.max())


def block_least(values, length=BLOCK):
    """Least and greatest of the minima over every run of `length` consecutive samples."""
    values = np.asarray(values, dtype=float)
    if values.size < length:
        raise StudyError(f"{values.size} samples are fewer than one block of {length}")
    minima = [values[start:start + length].min() for start in range(values.size - length + 1)]
    return float(min(minima)), float(max(minima))


def largest_tone(frequency, spectrum):
    """Largest in-band bin over the median of its neighbours, in dB, and its frequency.

    Bins from TONE_FIRST_BIN on are searched. The neighbours are the bins within
    TONE_HALF_WIDTH on either side that lie in the band, without the bin itself.
    """
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.size <= TONE_FIRST_BIN or not np.all(spectrum > 0):
        raise StudyError("the in-band spectrum is too short or has an empty bin")
    best, where = -math.inf, None
    for index in range(TONE_FIRST_BIN - 1, spectrum.size):
        low, high = max(0, index - TONE_HALF_WIDTH), min(spectrum.size, index + TONE_HALF_WIDTH + 1)
        neighbours = np.delete(spectrum[low:high], index - low)
        level = loop.decibels(spectrum[index] / np.median(neighbours))
        if level > best:
            best, where = level, frequency[index]
    return best, float(where)


def summarise(results):
    """Table rows of every rule and stimulus from the per-sample figures."""
    seeds = sorted(results)
    rows = {}
    for name in ("first",) + RULES + RELAXED:
        row = {"stimuli": []}
        for index in range(len(STIMULI)):
            first = [results[seed][index, "first"]["inband"] for seed in seeds]
            fixed = [results[seed][index, "thermometer"]["inband"] for seed in seeds]
            own = [results[seed][index, name]["inband"] for seed in seeds]
            slopes = [results[seed][index, name]["slope"] for seed in seeds]
            row["stimuli"].append({
                "below_first": spread([loop.decibels(a / b) for a, b in zip(first, own)]),
                "below_fixed": spread([loop.decibels(a / b) for a, b in zip(fixed, own)]),
                "slope": spread(slopes),
                "blocks": block_least(slopes),
                "under_aim": sum(slope < SLOPE_AIM for slope in slopes),
            })
        for position, state in enumerate(("u1", "u2", "u3")):
            row[state] = max(results[seed][0, name]["peaks"][position] for seed in seeds)
        mean = np.mean([results[seed][0, name]["spectrum"] for seed in seeds], axis=0)
        row["tone"] = largest_tone(results[seeds[0]][0, name]["frequency"], mean)
        rows[name] = row
    return rows


def best_rule(rows):
    """Parity-keeping rule with the greatest least slope at -6 dBFS, the larger least in-band gain on a tie."""
    return max(RULES, key=lambda name: (rows[name]["stimuli"][0]["slope"][0],
                                        rows[name]["stimuli"][0]["below_first"][0]))


def run_name(jobs):
    """Date, source state and machine of this run."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, timeout=30, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, timeout=30, check=True).stdout.strip()
        source = f"work tree on commit {commit}" if dirty else f"commit {commit}"
    except (OSError, subprocess.SubprocessError):
        source = "work tree outside git"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    machine = f"{platform.node()} ({platform.machine()}, {os.cpu_count()} cores, {jobs} worker processes)"
    return date, source, machine


def against_first(decibels):
    """A level against first order in words, such as '5.9 dB below first order'."""
    return f"{abs(decibels):.1f} dB {'below' if decibels >= 0 else 'above'} first order"


def samples_under(count):
    return "no sample lies" if count == 0 else "1 sample lies" if count == 1 else f"{count} samples lie"


def triple(values):
    return " / ".join(f"{value:.1f}" for value in values)


def table(rows, names, index):
    lines = [
        "| Generator | Below first order (dB) | Below fixed order (dB) | Slope (dB/dec) | Least slope of a block of 40 "
        f"(dB/dec) | Samples under {SLOPE_AIM:.0f} dB/dec |",
        "|---|---|---|---|---|---|",
    ]
    for name in names:
        figures = rows[name]["stimuli"][index]
        below_first = "0 (reference)" if name == "first" else triple(figures["below_first"])
        lines.append(f"| `{name}` | {below_first} | {triple(figures['below_fixed'])} | {triple(figures['slope'])} | "
                     f"{figures['blocks'][0]:.1f} to {figures['blocks'][1]:.1f} | {figures['under_aim']} |")
    return lines


def markdown(rows, seeds, folder, jobs, seconds):
    date, source, machine = run_name(jobs)
    best = best_rule(rows)
    product = rows["second"]["stimuli"][0]
    chosen = rows[best]["stimuli"][0]
    lines = [
        "# Encoder study",
        "",
        f"This file is generated by `{COMMAND}` (`python -m tamdac.study`). The run of {date} used the {source} "
        f"on {machine} and took {seconds:.0f} s.",
        "",
        f"Every rule runs in the behavioural loop of `tamdac/loop.py` on the same {len(seeds)} mismatch samples, "
        f"the element weights that the loop bench measured in ngspice for seeds {seeds[0]} to {seeds[-1]} of "
        f"`make mc500` (read from `{folder}`). The in-band error is the loop's figure (Welch, Hann, segments of "
        "2^14, power up to 20 kHz of the DAC error against the line through the sample's own levels), and the slope "
        "is the loop's fit from 2 to 20 kHz. Each rule is compared with the first-order generator (`first`) and "
        "with fixed thermometer order on the same weights.",
        "",
        "The block description requires the parity restriction in every switching block: an even input is split "
        "equally and an odd input unequally by one. The rules are chosen among those that keep it, first by the "
        f"least slope at -6 dBFS over the samples and over every block of {BLOCK} consecutive seeds (the signoff "
        f"run uses seeds 1 to {BLOCK}), then by the in-band error below first order. The relaxed rules take "
        "s = +2 or -2 on some even inputs and so break the restriction. They are findings of the study, and "
        "neither `tamdac encode` nor the loop bench runs them.",
        "",
        "## Rules",
        "",
        "A block of layer k takes inputs from 0 to 2^k. Every rule keeps u1 (the running sum of s) and u2 (the "
        "running sum of u1), starts from reset and alternates ties with +1 first unless it says otherwise.",
        "",
        "| Generator | Parity restriction | Rule |",
        "|---|---|---|",
    ]
    lines += [f"| `{name}` | kept | {RULE_TEXT[name]} |" for name in RULES]
    lines += [f"| `{name}` | broken | {RULE_TEXT[name]} |" for name in RELAXED]
    lines += [
        "",
        "## Results at -6 dBFS",
        "",
        "The in-band error is given in dB below the first-order generator and below fixed thermometer order, and "
        "the slope in dB/dec, each as least / median / greatest over the samples, so larger is better. The least "
        f"slope of a block of {BLOCK} is the range of the least slopes of every run of {BLOCK} consecutive seeds.",
        "",
    ]
    lines += table(rows, ("first",) + RULES, 0)
    lines += ["", "Rules that break the parity restriction, on the same samples:", ""]
    lines += table(rows, RELAXED, 0)
    lines += [
        "",
        f"The largest states and the largest tone of the mean spectrum over the samples (the largest bin above "
        f"the median of the {TONE_HALF_WIDTH} in-band bins on either side, searched from 625 Hz to 20 kHz):",
        "",
        "| Generator | Largest abs(u1), abs(u2), abs(u3) | Largest tone (dB, kHz) |",
        "|---|---|---|",
    ]
    for name in ("first",) + RULES + RELAXED:
        row = rows[name]
        lines.append(f"| `{name}` | {row['u1']}, {row['u2']}, {row['u3']} | "
                     f"{row['tone'][0]:.1f} at {row['tone'][1] / 1e3:.2f} |")

    lines += [
        "",
        "## Choice",
        "",
        f"Among the rules that keep the parity restriction, `{best}` has the greatest least slope at -6 dBFS, "
        f"{chosen['slope'][0]:.1f} dB/dec over the {len(seeds)} samples, {chosen['slope'][0] - SLOPE_FLOOR:.1f} "
        f"dB/dec above the {SLOPE_FLOOR:.0f} dB/dec of the row `shaping_order`. The least slope of a block of "
        f"{BLOCK} consecutive seeds lies from {chosen['blocks'][0]:.1f} to {chosen['blocks'][1]:.1f} dB/dec, and "
        f"{samples_under(chosen['under_aim'])} under {SLOPE_AIM:.0f} dB/dec. Its in-band error is "
        f"{against_first(chosen['below_first'][0])} at the least sample and "
        f"{against_first(chosen['below_first'][1])} at the median.",
    ]
    if best == "second":
        lines.append("It is the product rule `second`, which the Verilog implements.")
    else:
        lines.append(f"The product rule `second` is not that rule (its least slope is {product['slope'][0]:.1f} "
                     f"dB/dec), so `tamdac/encoder.py` and the Verilog must follow `{best}`.")
    relaxed_best = max(RELAXED, key=lambda name: rows[name]["stimuli"][0]["below_first"][0])
    relaxed = rows[relaxed_best]["stimuli"][0]
    lines += [
        "",
        f"Breaking the restriction would gain in band. The best relaxed rule, `{relaxed_best}`, lies "
        f"{relaxed['below_first'][0]:.1f} dB below first order at the least sample and "
        f"{relaxed['below_first'][1]:.1f} dB at the median, "
        f"{relaxed['below_first'][0] - product['below_first'][0]:.1f} dB and "
        f"{relaxed['below_first'][1] - product['below_first'][1]:.1f} dB better than the product rule, with a least "
        f"slope of {relaxed['slope'][0]:.1f} dB/dec. Only the Verilog of the product rule exists, and its size is "
        "given in the encoder guide (Tree encoder, section Verilog).",
        "",
        "## Other inputs",
        "",
        "The same samples at other amplitudes and frequencies. Near full scale the blocks see full and empty "
        "inputs more often, and at -60 dBFS the code stays within a few levels of mid-scale, where the DAC's "
        "in-band error sets the dynamic range.",
    ]
    for index, (label, _, _) in enumerate(STIMULI[1:], 1):
        lines += ["", f"### {label}", ""]
        lines += table(rows, ("first",) + RULES + RELAXED, index)
    lines += ["", "## Work outside this script", ""] + EXPLORATION
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.study", description="Run the encoder study")
    parser.add_argument("--weights", type=Path, default=RUN_FOLDER,
                        help="loop bench run folder with tt_sample_N/weights.txt (default: that of make mc500)")
    parser.add_argument("--samples", type=int, help="use only seeds 1 to N (default: every sample of the run)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="worker processes (default: every core)")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="markdown file (default doc/encoder_study.md)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1 or (arguments.samples is not None and arguments.samples < MIN_SAMPLES):
        parser.error(f"--jobs must be at least 1 and --samples at least {MIN_SAMPLES}")
    try:
        weights = read_weights(arguments.weights)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    seeds = sorted(weights)[:arguments.samples]
    if arguments.samples is not None and len(seeds) < arguments.samples:
        print(f"study: {arguments.weights} holds {len(seeds)} samples, not {arguments.samples}", file=sys.stderr)
        return 1

    # Run the samples side by side
    start = time.monotonic()
    results = {}
    print(f"study: {len(seeds)} samples, {len(RULES) + len(RELAXED)} rules, {len(STIMULI)} stimuli, "
          f"{arguments.jobs} workers", flush=True)
    with ProcessPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(sample, seed, weights[seed]) for seed in seeds]
        for future in as_completed(futures):
            seed, figures = future.result()
            results[seed] = figures
            if len(results) % 20 == 0 or len(results) == len(seeds):
                print(f"study: {len(results)} of {len(seeds)} samples done ({time.monotonic() - start:.0f} s)",
                      flush=True)

    # Write the tables
    rows = summarise(results)
    for name in ("first",) + RULES + RELAXED:
        figures = rows[name]["stimuli"][0]
        print(f"study: {name:15s} below first {triple(figures['below_first'])} dB, "
              f"slope {triple(figures['slope'])} dB/dec")
    try:
        folder = arguments.weights.resolve().relative_to(ROOT)
    except ValueError:
        folder = arguments.weights
    text = markdown(rows, seeds, folder, arguments.jobs, time.monotonic() - start)
    temporary = arguments.output.with_name(arguments.output.name + ".new")
    temporary.write_text(text)
    temporary.replace(arguments.output)
    print(f"study: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
