# Bench decks for the tests

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from tamdac.bench import deck_header, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {
    "tt": {"vdd": 3.3, "temp": 27, "process": "tt", "cap": "typ"},
    "ss_hot": {"vdd": 3.0, "temp": 125, "process": "ss", "cap": "wcs"},
    "ff_cold": {"vdd": 3.6, "temp": -40, "process": "ff", "cap": "bcs"},
}
PARAMETERS = "vcm=1.65 vrefp=2.65 vrefn=0.65 fclk=5.12e6 fband=20e3 fullscale=2.0 ripple=0.05 fripple=1e3"


def header(corner):
    """The corner's parameters, temperature and model sections, as signoff gives them to a deck."""
    values = CORNERS[corner]
    return deck_header(values["process"], values["cap"],
                       before=[f".param vdd={values['vdd']} {PARAMETERS}", f".temp {values['temp']}"])


def schematic():
    return "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("dac_unit", "dac_dummy", "dac32"))


def run_deck(folder, deck, cells, figures, corner="tt", timeout=1800):
    """Run a bench deck on the given cells at one corner on one thread, and read each figure exactly once."""
    title, body = Path(deck).read_text().split("\n", 1) if isinstance(deck, Path) else deck.split("\n", 1)
    start = time.monotonic()
    output = run_ngspice(folder, title + "\n" + header(corner) + cells + body, timeout=timeout)
    seconds = time.monotonic() - start

    # read every figure exactly once
    found = {}
    for line in output.splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            if match.group(1) in found:
                raise RuntimeError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in figures if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}:\n{output[-2000:]}")
    print(f"{folder.name} at {corner}: {seconds:.1f} s, " + ", ".join(f"{name} {found[name]:.6g}" for name in figures),
          flush=True)
    return found


def run_post(tmp_path, module, log, sizing=None, corner="tt", drop=()):
    """A post script as signoff runs it after a deck; a log or sizing of None leaves that file out."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    command = [sys.executable, "-m", module]
    if sizing is not False:
        path = tmp_path / "dac32.json"
        if sizing is not None:
            path.write_text(sizing)
        command.append(str(path))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    for name in drop:
        environment.pop(name, None)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(f"exit {result.returncode}, stdout {result.stdout.strip()!r}, stderr {result.stderr.strip()!r}")
    return result
