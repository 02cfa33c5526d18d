# Encoder study

import argparse
import datetime
import math
import os
import platform
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from tamdac import loop

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "encoder_study.md"
COMMAND = "python -m tamdac.study"

# Mismatch samples
# Every element is two unit capacitors of 8.9 um by 8.9 um, each with the kit's 1 % / sqrt(area in um2).
SEEDS = tuple(range(1, 41))
ELEMENTS = 32
UNIT_SIDE = 8.9
UNIT_SIGMA = 0.01 / math.sqrt(UNIT_SIDE * UNIT_SIDE)
GOAL_DB = 20.0
SLOPE_FLOOR = 30.0

# Rules and references
RULES = ("step_back", "weighted", "double_step", "dither", "reversal", "reversal_dither", "second")
REFERENCES = ("first", "thermometer")
RULE_TEXT = {
    "step_back": "Former product rule. On an odd input a block with u1 not zero steps back to zero, "
                 "otherwise s drives u2 toward zero and ties alternate. u2 saturates at 63.",
    "weighted": "On an odd input s drives u2 + 2 u1 toward zero, u1 stays within -2 to +2 and ties "
                "alternate. u2 saturates at 63.",
    "double_step": "On an odd input s drives u2 + 3 u1 toward zero within u1 of -2 to +2. An even input "
                   "from 2 to 2^k - 2 takes s = -2 or +2 when u2 + 3 u1 is beyond 6. u2 saturates at 15.",
    "dither": "step_back with ties taken from a 7-bit LFSR in each block.",
    "reversal": "step_back on odd inputs. An even input from 2 to 2^k - 2 reverses u1 (s = -2 u1) when "
                "u1 u2 is 2 or more. u2 saturates at 31.",
    "reversal_dither": "reversal with ties taken from a 7-bit LFSR in each block.",
    "second": "Product rule. reversal in layers 2 to 5. A layer-1 block also keeps u3, the sum of u2 "
              "(saturated at 63), and on an odd input with u1 at zero it drives u3 + 7 u2 toward zero.",
}

# Stimuli: the loop's own sine first, then two checks at -1 dBFS
STIMULI = (
    ("-6 dBFS, 976.6 Hz", 0.5, 25),
    ("-1 dBFS, 976.6 Hz", 0.89, 25),
    ("-1 dBFS, 15 kHz", 0.89, 384),
)

# Tone search
TONE_HALF_WIDTH = 8
TONE_FIRST_BIN = 2


def element_weights(seed):
    """Weights of the 32 elements of one mismatch sample, as sums of two unit capacitors."""
    units = 1 + UNIT_SIGMA * np.random.default_rng(seed).standard_normal((2, ELEMENTS))
    return units.sum(axis=0)


def sample(seed):
    """Figures of every rule and reference on one mismatch sample, for every stimulus."""
    weights = element_weights(seed)
    figures = {}
    for index, (_, amplitude, cycles) in enumerate(STIMULI):
        stimulus = loop.sine(loop.RECORD, amplitude, cycles=cycles)
        for name in REFERENCES + RULES:
            run = loop.run(weights, name, stimulus)
            entry = {"inband": run.inband, "slope": run.slope, "peaks": run.peaks}
            if index == 0:
                frequency, density = loop.error_spectrum(run.error)
                band = (frequency > 0) & (frequency <= loop.FBAND)
                entry["spectrum"] = density[band]
                entry["frequency"] = frequency[band]
            figures[index, name] = entry
    return seed, figures


def spread(values):
    """Minimum, median and maximum."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"cannot summarise {values}")
    return float(values.min()), float(np.median(values)), float(values.max())


def largest_tone(frequency, spectrum):
    """Largest in-band bin over the median of its neighbours, in dB, and its frequency.

    Bins from TONE_FIRST_BIN on are searched. The neighbours are the bins within
    TONE_HALF_WIDTH on either side that lie in the band, without the bin itself.
    """
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.size <= TONE_FIRST_BIN or not np.all(spectrum > 0):
        raise ValueError("the in-band spectrum is too short or has an empty bin")
    best, where = -math.inf, None
    for index in range(TONE_FIRST_BIN - 1, spectrum.size):
        low, high = max(0, index - TONE_HALF_WIDTH), min(spectrum.size, index + TONE_HALF_WIDTH + 1)
        neighbours = np.delete(spectrum[low:high], index - low)
        level = loop.decibels(spectrum[index] / np.median(neighbours))
        if level > best:
            best, where = level, frequency[index]
    return best, float(where)


def summarise(results):
    """Table rows of every rule from the per-sample figures."""
    seeds = sorted(results)
    rows = {}
    for name in ("first",) + RULES:
        row = {}
        first = [results[seed][0, "first"]["inband"] for seed in seeds]
        fixed = [results[seed][0, "thermometer"]["inband"] for seed in seeds]
        own = [results[seed][0, name]["inband"] for seed in seeds]
        row["below_first"] = spread([loop.decibels(a / b) for a, b in zip(first, own)])
        row["below_fixed"] = spread([loop.decibels(a / b) for a, b in zip(fixed, own)])
        row["slope"] = spread([results[seed][0, name]["slope"] for seed in seeds])
        row["u1"] = max(results[seed][0, name]["peaks"][0] for seed in seeds)
        row["u2"] = max(results[seed][0, name]["peaks"][1] for seed in seeds)
        row["u3"] = max(results[seed][0, name]["peaks"][2] for seed in seeds)
        mean = np.mean([results[seed][0, name]["spectrum"] for seed in seeds], axis=0)
        row["tone"] = largest_tone(results[seeds[0]][0, name]["frequency"], mean)
        row["checks"] = []
        for index in range(1, len(STIMULI)):
            first = [results[seed][index, "first"]["inband"] for seed in seeds]
            own = [results[seed][index, name]["inband"] for seed in seeds]
            row["checks"].append((spread([loop.decibels(a / b) for a, b in zip(first, own)]),
                                  min(results[seed][index, name]["slope"] for seed in seeds)))
        row["smallest_slope"] = min([row["slope"][0]] + [slope for _, slope in row["checks"]])
        rows[name] = row
    return rows


def best_rule(rows):
    """Rule with the largest minimum below first order at -6 dBFS among those that keep the slope floor.

    The floor applies to every sample at every stimulus of the study.
    """
    eligible = [name for name in RULES if rows[name]["smallest_slope"] >= SLOPE_FLOOR]
    if not eligible:
        return None
    return max(eligible, key=lambda name: rows[name]["below_first"][0])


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


def triple(values):
    return " / ".join(f"{value:.1f}" for value in values)


def markdown(rows, seeds, jobs, seconds):
    date, source, machine = run_name(jobs)
    best = best_rule(rows)
    second = rows["second"]
    lines = [
        "# Encoder study",
        "",
        f"This file is generated by `{COMMAND}`. The run of {date} used the {source} on {machine} "
        f"and took {seconds:.0f} s.",
        "",
        f"Every rule runs in the behavioural loop of `tamdac/loop.py` on the same {len(seeds)} mismatch samples "
        f"(seeds {seeds[0]} to {seeds[-1]}). Each element weight is the sum of two unit capacitors of "
        f"{UNIT_SIDE} um by {UNIT_SIDE} um, and each unit has the kit's mismatch of 1 % / sqrt(area in um2), "
        f"{100 * UNIT_SIGMA:.3f} %, so an element has {100 * UNIT_SIGMA / math.sqrt(2):.3f} %. "
        "The stimulus is the loop's coherent sine at -6 dBFS and 976.6 Hz over 2^17 periods. "
        "The in-band error is the loop's figure (Welch, Hann, segments of 2^14, power up to 20 kHz of the DAC "
        "error against the line through the sample's own levels). It is compared with the first-order "
        "generator (`first`) and with fixed thermometer order on the same weights.",
        "",
        "## Rules",
        "",
        "Every rule below is a generator of `tamdac/encoder.py`, so `TreeEncoder(generator=...)` and "
        "`tamdac encode --generator` can run it. A block of layer k takes inputs from 0 to 2^k.",
        "",
        "| Generator | Rule |",
        "|---|---|",
    ]
    lines += [f"| `{name}` | {RULE_TEXT[name]} |" for name in RULES]
    lines += [
        "",
        "## Results at -6 dBFS",
        "",
        "The in-band error is given in dB below the first-order generator and below fixed thermometer order "
        "as minimum / median / maximum over the samples, so larger is better. The slope is the loop's fit from "
        "2 to 20 kHz. The tone is the largest bin of the mean spectrum over the samples above the median of "
        f"the {TONE_HALF_WIDTH} in-band bins on either side, searched from 625 Hz to 20 kHz.",
        "",
        "| Generator | Below first order (dB) | Below fixed order (dB) | Slope (dB/dec) | Largest abs(u1), abs(u2), abs(u3) "
        "| Largest tone (dB, kHz) |",
        "|---|---|---|---|---|---|",
    ]
    for name in ("first",) + RULES:
        row = rows[name]
        below_first = "0 (reference)" if name == "first" else triple(row["below_first"])
        lines.append(f"| `{name}` | {below_first} | {triple(row['below_fixed'])} | "
                     f"{triple(row['slope'])} | {row['u1']}, {row['u2']}, {row['u3']} | "
                     f"{row['tone'][0]:.1f} at {row['tone'][1] / 1e3:.2f} |")

    lines += ["", "## Choice", ""]
    top = max(RULES, key=lambda name: rows[name]["below_first"][0])
    reached = [name for name in RULES if rows[name]["below_first"][0] >= GOAL_DB]
    if reached:
        lines.append(f"The goal of {GOAL_DB:.0f} dB below first order on every sample is reached by "
                     + ", ".join(f"`{name}`" for name in reached) + ".")
    else:
        lines.append(f"No rule reaches the goal of {GOAL_DB:.0f} dB below first order on every sample. "
                     f"The best minimum is {rows[top]['below_first'][0]:.1f} dB (`{top}`, median "
                     f"{rows[top]['below_first'][1]:.1f} dB).")
    if best is None:
        lines.append(f"No rule keeps its slope at {SLOPE_FLOOR:.0f} dB/dec or more on every sample.")
    else:
        if top != best:
            lines.append(f"`{top}` is left out because its slope falls to {rows[top]['smallest_slope']:.1f} "
                         "dB/dec on some samples of the checks at -1 dBFS below.")
        lines.append(f"Among the rules whose slope stays at {SLOPE_FLOOR:.0f} dB/dec or more on every sample of "
                     f"every stimulus, `{best}` has the largest minimum below first order at -6 dBFS "
                     f"({rows[best]['below_first'][0]:.1f} dB).")
        if best == "second":
            lines.append("It is the product rule `second`, which the Verilog implements.")
        else:
            lines.append(f"The product rule `second` is not that rule, so `tamdac/encoder.py` and the Verilog "
                         f"must follow `{best}`.")

    lines += [
        "",
        "## Checks at -1 dBFS",
        "",
        "Near full scale the blocks see full and empty inputs more often, and no rule gains much on first "
        "order. A rule for the product must not fall clearly behind first order there. The figures are dB "
        "below first order on the same samples (minimum / median / maximum) and the smallest slope.",
        "",
        "| Generator | " + " | ".join(f"{label}, below first order (dB) | {label}, smallest slope (dB/dec)"
                                      for label, _, _ in STIMULI[1:]) + " |",
        "|---|" + "---|---|" * (len(STIMULI) - 1),
    ]
    for name in RULES:
        cells = []
        for below, slope in rows[name]["checks"]:
            cells += [triple(below), f"{slope:.1f}"]
        lines.append(f"| `{name}` | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Work outside this script",
        "",
        "Before this run, more variants were swept at -6 dBFS on the same samples with exploratory code that "
        "is not in the repository, so this script does not repeat them. That code took the spectrum with each "
        "segment's mean removed, which read the product rule 1.2 dB worse at its worst sample than the loop "
        "does now. Their best minima below first order, on that older measure, were:",
        "",
        "- s chosen to minimise abs(u2 + c u1) after the step, with a cost for steps of two (c from 1 to 4): "
        "15.1 dB",
        "- the same with its own c for layer 1: 15.9 dB",
        "- a third integrator in the layer-1 blocks, under a cost rule with steps of two in the upper layers: "
        "16.5 dB (a third integrator in every layer was unstable). Rerun on the loop's present measure, it read "
        "20.2 dB on these samples, which led to the product rule `second`: the same third integrator in layer 1 "
        "under the reversal rule of the upper layers.",
        "- parents that give odd inputs to children whose u1 is not zero: no gain on 15.9 dB",
        "",
        "A separate run of the rule `reversal` on the same samples split the DAC error into the switching "
        "sequences of each layer, each weighted by its blocks' own mismatch. About 80 % of the in-band error "
        "came from the 16 layer-1 blocks, whose even inputs (0 and 2) never allow a step of two, so the "
        "product rule gives those blocks the third integrator.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.study", description="Run the encoder study")
    parser.add_argument("--jobs", type=int, default=4, help="worker processes (default 4)")
    parser.add_argument("--samples", type=int, default=len(SEEDS), help="mismatch samples, from seed 1 (default 40)")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="markdown file (default doc/encoder_study.md)")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.samples <= len(SEEDS) or arguments.jobs < 1:
        parser.error("--samples must be 1 to 40 and --jobs at least 1")
    seeds = SEEDS[:arguments.samples]

    # Run the samples side by side
    start = time.monotonic()
    results = {}
    print(f"study: {len(seeds)} samples, {len(RULES)} rules, {len(STIMULI)} stimuli, {arguments.jobs} workers",
          flush=True)
    with ProcessPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(sample, seed) for seed in seeds]
        for future in as_completed(futures):
            seed, figures = future.result()
            results[seed] = figures
            print(f"study: seed {seed} done ({len(results)} of {len(seeds)}, "
                  f"{time.monotonic() - start:.0f} s)", flush=True)

    # Write the tables
    rows = summarise(results)
    for name in ("first",) + RULES:
        print(f"study: {name:14s} below first {triple(rows[name]['below_first'])} dB, "
              f"slope {triple(rows[name]['slope'])} dB/dec, peaks {rows[name]['u1']}, {rows[name]['u2']}")
    text = markdown(rows, seeds, arguments.jobs, time.monotonic() - start)
    temporary = arguments.output.with_name(arguments.output.name + ".new")
    temporary.write_text(text)
    temporary.replace(arguments.output)
    print(f"study: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
