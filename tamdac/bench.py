# Bench runner and script helpers

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from tamdac.kit import MODELS, SPICEINIT, kit_root

MOS_CORNERS = "cornerMOShv.lib"
CAP_CORNERS = "cornerCAP.lib"
TAIL = 2000


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff, which sets it")
    return value


def sections(path, prefix):
    """Names of the .lib sections of a kit corner file that begin with prefix."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's corner file {path} ({error.strerror})") from None
    found = re.findall(rf"^\s*\.lib\s+({prefix}\w+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    return {name.lower() for name in found}


def deck_header(process, cap="typ", before=(), after=(), capacitors=True, root=None):
    """The .lib lines of one corner's MOS and capacitor sections, between the caller's own lines."""
    models = (root or kit_root()) / MODELS

    # check both sections against the kit
    mos = f"mos_{process}"
    if mos.lower() not in sections(models / MOS_CORNERS, "mos_"):
        raise BenchError(f"the kit has no MOS corner {mos} in {MOS_CORNERS}; unknown process {process!r}")
    lines = [f".lib {models / MOS_CORNERS} {mos}"]
    if capacitors:
        section = f"cap_{cap}"
        if section.lower() not in sections(models / CAP_CORNERS, "cap_"):
            raise BenchError(f"the kit has no capacitor corner {section} in {CAP_CORNERS}; unknown cap {cap!r}")
        lines.append(f".lib {models / CAP_CORNERS} {section}")

    return "\n".join([*before, *lines, *after]) + "\n"


def decoded(stream):
    if stream is None:
        return ""
    return stream.decode(errors="replace") if isinstance(stream, bytes) else stream


def run_ngspice(folder, deck=None, timeout=None, root=None):
    """Run run.sp in its own folder on one thread beside the kit's .spiceinit; its standard output."""
    folder = Path(folder)
    root = root or kit_root()
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError(f"ngspice is not on PATH, so nothing ran in {folder}")

    # set up the folder
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copyfile(root / SPICEINIT, folder / ".spiceinit")
    except OSError as error:
        raise BenchError(f"cannot copy the kit's .spiceinit into {folder} ({error.strerror})") from None
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    elif not (folder / "run.sp").is_file():
        raise BenchError(f"{folder} has no run.sp to run")

    # run one thread
    variables = dict(os.environ, PDK=root.name, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=variables, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        output = decoded(expired.stdout) + decoded(expired.stderr)
        (folder / "run.log").write_text(output)
        raise BenchError(f"ngspice failed in {folder}: still running after {timeout:g} s\n{output[-TAIL:]}") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    # check the exit and the log
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} with exit {result.returncode}:\n{output[-TAIL:]}")
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice failed in {folder} with errors:\n" + "\n".join(errors[:10]))
    return result.stdout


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
