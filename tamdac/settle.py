# Settle bench post script

import argparse
import json
import math
import re
import sys
from pathlib import Path

from tamdac.bench import BenchError, environment

FIGURE = re.compile(r"^\s*settle_ns\s*=\s*(.*?)\s*$")


def measured_settle(log):
    """The single settle_ns figure of a bench log, in ns."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {log} ({error.strerror})") from None

    # take exactly one figure line
    values = [match.group(1) for line in text.splitlines() if (match := FIGURE.match(line))]
    if len(values) != 1:
        raise BenchError(f"{log} has {len(values)} settle_ns lines, expected exactly one")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{log}: settle_ns = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{log}: settle_ns = {values[0]} is not a finite number")
    if value <= 0:
        raise BenchError(f"{log}: settle_ns = {values[0]} is not positive")
    return value


def predicted_settle(sizing, corner):
    """The sizing tool's settle_ns prediction for one corner, in ns."""
    try:
        data = json.loads(Path(sizing).read_text())
    except OSError as error:
        raise BenchError(f"cannot read {sizing} ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{sizing} is not valid JSON ({error})") from None

    # look up the corner
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict):
        raise BenchError(f"{sizing} has no table of corners")
    if corner not in corners:
        raise BenchError(f"{sizing} has no corner {corner} (it has {', '.join(sorted(corners)) or 'none'})")
    entry = corners[corner]
    if not isinstance(entry, dict) or "settle_ns" not in entry:
        raise BenchError(f"{sizing} has no settle_ns prediction for {corner}")

    # Booleans are ints in Python, so they are refused by name.
    value = entry["settle_ns"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{sizing}: settle_ns of {corner} is {value!r}, not a number")
    if value <= 0:
        raise BenchError(f"{sizing}: settle_ns of {corner} is {value}, not positive")
    return float(value)


def error_pct(measured, predicted):
    return abs(measured - predicted) / measured * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.settle",
                                     description="settling prediction error of one signoff run of the settle bench")
    parser.add_argument("sizing", help="the sizing tool's JSON, for example build/sizing/dac32.json")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        measured = measured_settle(folder / "run.log")
        predicted = predicted_settle(arguments.sizing, corner)
    except BenchError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"settle: {corner}, measured {measured:.4g} ns, predicted {predicted:.4g} ns")
    print(f"settle_error_pct = {error_pct(measured, predicted):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
