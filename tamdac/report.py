# Monte Carlo report of the loop bench

import argparse
import re
import statistics
import sys
import tomllib
from pathlib import Path

from tamdac.measure import LOOP_FIGURES

ABOUT = {
    "inband_gain_db": ("In-band DAC error below thermometer order, second-order encoder", "dB"),
    "shaping_slope_db_dec": ("Slope from 2 to 20 kHz, second-order encoder", "dB/dec"),
    "first_order_gain_db": ("In-band DAC error below thermometer order, first-order encoder", "dB"),
    "first_order_slope_db_dec": ("Slope from 2 to 20 kHz, first-order encoder", "dB/dec"),
    "below_first_order_db": ("In-band DAC error of the second-order encoder below first order", "dB"),
    "u1_peak": ("Largest abs(u1) of any block", ""),
    "u2_peak": ("Largest abs(u2) of any block", ""),
}
LINE = re.compile(r"(\w+) = (\S+)")
SEED = re.compile(r"loop: corner (\S+), seed (\d+)")


class ReportError(ValueError):
    pass


def read_sample(log):
    """Seed and figures of one sample's command.log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ReportError(f"{log}: cannot read ({error.strerror or error})") from None
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise ReportError(f"{log}: expected one line naming the seed, found {len(seeds)}")

    figures = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line.strip())
        if not match or match.group(1) not in LOOP_FIGURES:
            continue
        if match.group(1) in figures:
            raise ReportError(f"{log}: {match.group(1)} is printed twice")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ReportError(f"{log}: garbled value in {line.strip()!r}") from None
    missing = [name for name in LOOP_FIGURES if name not in figures]
    if missing:
        raise ReportError(f"{log}: no {', '.join(missing)}")
    return int(seeds[0][1]), figures


def summarize(folder, samples):
    """Seeds of a run in order, and each figure's values in the order of the seeds."""
    logs = sorted(Path(folder).glob("*_sample_*/command.log"))
    if len(logs) != samples:
        raise ReportError(f"{folder}: {len(logs)} sample logs, expected {samples}")
    runs = sorted((read_sample(log) for log in logs), key=lambda run: run[0])
    seeds = [seed for seed, _ in runs]
    if len(set(seeds)) != len(seeds):
        raise ReportError(f"{folder}: a seed is used twice")
    return seeds, {name: [figures[name] for _, figures in runs] for name in LOOP_FIGURES}


def table(values):
    """Least, median, mean and greatest of each figure."""
    return {name: (min(series), statistics.median(series), statistics.fmean(series), max(series))
            for name, series in values.items()}


def loop_rows(config, root="."):
    """The loop rows of a signoff configuration and the files that it includes, whose paths start at root."""
    rows, files = [], [Path(config)]
    while files:
        path = files.pop()
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"{path}: cannot read ({error})") from None
        if "include" in data:
            files.append(Path(root) / data["include"])
        for row in data.get("spec", []):
            if not row.get("figure", "").startswith("loop."):
                continue
            figure = row["figure"].removeprefix("loop.")
            statistic = row.get("statistic", "every")
            if figure not in LOOP_FIGURES or statistic not in ("every", "mean") or "min" not in row \
                    or "max" in row or "samples" not in row:
                raise ReportError(f"{path}: row {row.get('name')}: only a least limit on every sample or on "
                                  "the mean of a loop figure is reported")
            rows.append((row["name"], figure, statistic, row["min"], row["samples"], row.get("unit", "")))
    if not rows:
        raise ReportError(f"{config}: no row of the loop bench")
    return sorted(rows)


def windows(values, rows):
    """For each row, the range of its statistic over every window of its sample count of consecutive seeds."""
    ranges = []
    for name, figure, statistic, limit, size, unit in rows:
        series = values[figure]
        if len(series) < size:
            raise ReportError(f"row {name}: {len(series)} samples, fewer than one window of {size}")
        judge = statistics.fmean if statistic == "mean" else min
        figures = [judge(series[start:start + size]) for start in range(len(series) - size + 1)]
        ranges.append((name, figure, statistic, limit, size, unit, min(figures), max(figures)))
    return ranges


def markdown(seeds, values, ranges, command, run):
    rows = "\n".join(
        f"| {ABOUT[name][0]} | {least:.4g} | {median:.4g} | {mean:.4g} | {greatest:.4g} | {ABOUT[name][1]} |"
        for name, (least, median, mean, greatest) in table(values).items())
    judged = "\n".join(
        f"| `{name}` | {'mean' if statistic == 'mean' else 'least'} `{figure}` of {size} samples | "
        f"at least {limit:g} {unit} | {low:.4g} | {high:.4g} |"
        for name, figure, statistic, limit, size, unit, low, high in ranges)
    return f"""# Loop bench over {len(seeds)} mismatch samples

This file is generated by `{command}` (`python -m tamdac.report`); rerun that command rather than editing it.

The loop bench measured the element weights of the `dac32` schematic in ngspice for each sample, with the PDK's capacitor mismatch at the typical corner, and ran the behavioural loop on them with the second-order encoder, the first-order encoder and fixed thermometer order. The seeds were {seeds[0]} to {seeds[-1]}. {run}

| Figure | Least | Median | Mean | Greatest | Unit |
|---|---|---|---|---|---|
{rows}

signoff judges each loop row of `signoff/dac32.toml` and the specification that it includes on one window of consecutive seeds, 1 to 40 in CI. The table gives the row's figure on every window of that many consecutive seeds of this run, from the window that starts at the first seed to the one that ends at the last.

| Row | Figure | Limit | Least over the windows | Greatest over the windows |
|---|---|---|---|---|
{judged}
"""

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.report")
    parser.add_argument("folder", help="the bench's run folder, with one SAMPLE/command.log for each sample")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the run, for the report")
    parser.add_argument("--run", default="", help="a sentence naming the run: date, commit, machine")
    parser.add_argument("--config", default="signoff/dac32.toml", help="signoff configuration with the loop rows")
    arguments = parser.parse_args(argv)
    try:
        seeds, values = summarize(arguments.folder, arguments.samples)
        ranges = windows(values, loop_rows(arguments.config))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(markdown(seeds, values, ranges, arguments.command, arguments.run), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
