# Bench script helpers

import json
import math
import os
import re
from pathlib import Path


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff, which sets it")
    return value


def logged_figures(log, names):
    """The figures of a bench log, each printed exactly once as 'name = number'."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {log} ({error.strerror})") from None

    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
        values = [match.group(1) for line in text.splitlines() if (match := pattern.match(line))]
        if len(values) != 1:
            raise BenchError(f"{log} has {len(values)} {name} lines, expected exactly one")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{log}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{log}: {name} = {values[0]} is not a finite number")
        figures[name] = value
    return figures


def predicted_figure(sizing, corner, name):
    """One prediction of the sizing tool's JSON for one corner."""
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
    if not isinstance(entry, dict) or name not in entry:
        raise BenchError(f"{sizing} has no {name} prediction for {corner}")

    # Booleans are ints in Python, so they are refused by name.
    value = entry[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{sizing}: {name} of {corner} is {value!r}, not a number")
    return float(value)
