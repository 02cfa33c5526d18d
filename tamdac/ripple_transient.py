# Ripple transient of one unit cell

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tamdac.bench import BenchError, deck_header, logged_figures, run_ngspice
from tamdac.kit import KitError
from tamdac.weights import hand_capacitance

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "dac32.limits.toml"
QUASI_STATIC = ROOT / "benches" / "ripple_unit.sp"
TRANSIENT = ROOT / "benches" / "ripple_transient.sp"
UNIT_SIDE = 8.86e-6
STANDIN_RON = 190e3

# The phase-2 path of each plate is a resistor that scales as 1 / v(vdrv), the one known path from vdrv. The
# switches open to 1 TOhm because 1e15 Ohm against these low on-resistances left the floating plates singular.
STANDIN_UNIT = """
.subckt {name} d phi1 phi2 inp inn vrefp vrefn topp topn vdrv vss
S1 botp inp phi1 vss sample
S2 botp midp phi2 vss transfer
Rp midp selp r={{{ron} * vdd / v(vdrv)}}
S3 selp vrefp d vss select
S4 selp vrefn vdrv d select
S5 botn inn phi1 vss sample
S6 botn midn phi2 vss transfer
Rn midn seln r={{{ron} * vdd / v(vdrv)}}
S7 seln vrefn d vss select
S8 seln vrefp vdrv d select
CP topp botp {capacitance}
CN topn botn {capacitance}
.model sample sw vt={{vdd / 2}} vh=0 ron={sample} roff=1e12
.model transfer sw vt={{vdd / 2}} vh=0 ron=1e3 roff=1e12
.model select sw vt={{vdd / 2}} vh=0 ron=1 roff=1e12
.ends
"""


def progress(text):
    print(f"ripple-transient: {text}", file=sys.stderr, flush=True)


def corner(name):
    """One corner of the locked limits as the deck header needs it."""
    data = tomllib.loads(LIMITS.read_text())
    found = [entry for entry in data.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"{LIMITS} has {len(found)} corners named {name}")
    return found[0]


def row_limit():
    data = tomllib.loads(LIMITS.read_text())
    found = [entry.get("max") for entry in data.get("spec", []) if entry.get("name") == "ripple"]
    if len(found) != 1 or not isinstance(found[0], (int, float)):
        raise BenchError(f"{LIMITS} has no single ripple row with a maximum")
    return float(found[0])


def header(entry, fripple):
    params = dict(entry["params"], fripple=fripple)
    return deck_header(entry["process"], entry.get("cap", "typ"), before=[
        f".param vdd={entry['vdd']} " + " ".join(f"{name}={value}" for name, value in params.items()),
        f".temp {entry['temp']}",
    ])


def standin():
    return STANDIN_UNIT.format(name="dac_unit", ron=STANDIN_RON, sample=1e3,
                               capacitance=hand_capacitance(UNIT_SIDE, UNIT_SIDE))


def standin_hand(entry, fclk):
    """Half the difference of the stand-in's residues at the two supplies, in V, by its first-order plate."""
    # The transfer window ends where the top-plate edge starts, and the phase-2 switches close at mid-edge.
    window = 0.5 / fclk - 2e-9 - 1e-9 - 0.25e-9
    vdd = entry["vdd"]
    ripple = entry["params"]["ripple"]
    residues = []
    for vdrv in (vdd + ripple, vdd - ripple):
        constant = (STANDIN_RON * vdd / vdrv + 1e3 + 1 + 1) * hand_capacitance(UNIT_SIDE, UNIT_SIDE)
        residues.append(math.exp(-window / constant))
    return abs(residues[0] - residues[1]) * entry["params"]["fullscale"] / 2


def deck_parameter(name, pattern):
    found = re.findall(rf"^\.param {name} = {pattern}$", TRANSIENT.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{TRANSIENT.name} has no single .param {name} line")
    return float(found[0])


def replaced(text, name, value):
    line = re.compile(rf"^\.param {name} = .*$", re.MULTILINE)
    if len(line.findall(text)) != 1:
        raise BenchError(f"the deck has no single .param {name} line")
    return line.sub(f".param {name} = {value}", text)


def simulate(folder, deck, head, cell):
    """One ngspice run in its own folder on one thread, logged to run.log; its run time in seconds."""
    title, body = deck.split("\n", 1)
    start = time.monotonic()
    run_ngspice(folder, title + "\n" + head + cell + body)
    seconds = time.monotonic() - start
    progress(f"{folder.name} took {seconds:.0f} s")
    return seconds


def quasi_static(folder, head, cell):
    """Half the difference between the two supplies for each level of d, in V."""
    seconds = simulate(folder, QUASI_STATIC.read_text(), head, cell)
    names = [f"{side}_{level}" for level in (0, 1) for side in ("plus", "minus")]
    figures = logged_figures(folder / "run.log", names)
    errors = {level: abs(figures[f"plus_{level}"] - figures[f"minus_{level}"]) / 2 for level in (0, 1)}
    worst_level(errors)
    return errors, figures, seconds


def worst_level(errors):
    """The level of d with the larger error; a run that reads no difference at either level cannot see vdrv."""
    level = max(errors, key=errors.get)
    if errors[level] == 0:
        raise BenchError("both supplies read the same output, so the run does not see vdrv")
    return level


def component(path, samples, bin_index):
    """Amplitude at one FFT bin and the mean of the readings in a file of time and output columns, in V."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the readings {path} ({error})") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: the readings are not two columns of finite numbers")
    if table.shape[0] != samples:
        raise BenchError(f"{path}: {table.shape[0]} readings, expected {samples}")
    if np.ptp(np.diff(table[:, 0])) > 1e-12:
        raise BenchError(f"{path}: the readings are not one clock period apart")
    readings = table[:, 1]
    spectrum = np.fft.rfft(readings)
    return 2 * abs(spectrum[bin_index]) / samples, float(np.mean(readings))


def transient(folder, head, cell, level, samples, bin_index):
    """Amplitude of the component at the ripple frequency in the readings, in V."""
    deck = replaced(TRANSIENT.read_text(), "level", level)
    seconds = simulate(folder, deck, head, cell)
    amplitude, mean = component(folder / "readings.txt", samples, bin_index)
    return amplitude, mean, seconds


def dbfs(value, fullscale):
    return 20 * math.log10(value / fullscale)


def report(rows, entry, arguments, fripple, samples, cycles, lead, load, pace):
    fullscale = entry["params"]["fullscale"]
    fclk = entry["params"]["fclk"]
    slow = fclk / fripple
    lines = [
        "# Driver-supply ripple of one unit cell, transient against quasi-static",
        "",
        f"Generated by `{arguments.command}`. {arguments.run}",
        "",
        "The ripple row of `dac32` is read quasi-statically. The ripple bench runs the array once with `vdrv` at "
        "`vdd + ripple` and once at `vdd - ripple` in one transient, and half the difference of the settled outputs "
        "is taken as the error amplitude that a slow ripple of that size produces. This report checks that reading "
        "against a clocked transient with the ripple applied as a sine, on one unit cell with a feedback capacitor "
        "of one unit, so that the run stays short enough to finish.",
        "",
        "## Results",
        "",
        f"Every run is at `tt` ({entry['vdd']} V, {entry['temp']} C) with a ripple of "
        f"{entry['params']['ripple'] * 1e3:g} mV. The error amplitude is given in uV and against the full-scale "
        f"peak of {fullscale:g} V.",
        "",
        "| Cell | Held d | Quasi-static | Transient at the ripple frequency | Transient less quasi-static | "
        "Run time, quasi-static and transient |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['name']} | {row['level']} | {row['static'] * 1e6:.4g} uV ({dbfs(row['static'], fullscale):.2f} dBFS) "
            f"| {row['transient'] * 1e6:.4g} uV ({dbfs(row['transient'], fullscale):.2f} dBFS) "
            f"| {dbfs(row['transient'], fullscale) - dbfs(row['static'], fullscale):+.2f} dB "
            f"| {row['static_seconds']:.0f} s, {row['transient_seconds']:.0f} s |")
    lines += [""]
    for row in rows:
        lines.append(row["note"])
        lines.append("")
    lines += [
        "## Setup",
        "",
        f"The transient holds the worst level of `d` of the quasi-static run and drives `vdrv` with a sine of "
        f"{entry['params']['ripple'] * 1e3:g} mV at {fripple / 1e3:g} kHz. The output is read once per clock "
        f"period half an edge before the top-plate switch starts to open, after {lead} periods of lead, and the "
        f"component at the ripple frequency is taken by an FFT of {samples} readings, which span exactly "
        f"{cycles} ripple period{'s' if cycles > 1 else ''}. The "
        "quasi-static run uses the same clock and the same cell with two copies of the cell on steady supplies, "
        "and reads each period where the top-plate edge starts.",
        "",
        f"The ripple frequency is {fripple / 1e3:g} kHz, not the {entry['params']['fripple'] / 1e3:g} kHz of the "
        f"specification. Two periods at {entry['params']['fripple'] / 1e3:g} kHz are "
        f"{2 * fclk / entry['params']['fripple']:.0f} clock periods, and the extracted cell took "
        f"{pace:.2f} s of one core per clock period, so that run would take about "
        f"{2 * fclk / entry['params']['fripple'] * pace / 3600:.1f} hours. At {fripple / 1e3:g} kHz "
        f"one ripple period is still {slow:.0f} clock periods, and the supply moves by at most "
        f"{2 * math.pi * fripple * entry['params']['ripple'] * 0.5 / fclk * 1e3:.3g} mV in a half period, "
        "while the plates settle in nanoseconds, so the error still follows the supply from one clock period "
        "to the next.",
        "",
        f"The array is not drawn, so the bus load is an estimate. The cells abut, so the extracted cell already "
        f"carries its own length of both top-plate buses. What it lacks is its share of the run from the array "
        f"to the integrator, taken as 200 um of upper metal at about 0.1 fF/um on each side, which is 20 fF, or "
        f"{load * 1e15:.1f} fF for each of the 32 cells. This load sits on the summing node, which the bench's "
        f"ideal integrator holds still, so it changes neither reading.",
        "",
        f"{arguments.source}",
        "",
        "## Rerunning",
        "",
        f"To rerun the comparison, type `{arguments.command}`. It builds the unit cell's layout if it is missing, "
        f"has signoff extract it and runs the four simulations above, two at a time on one core each. The whole "
        f"target took {(time.time() - arguments.started) / 60:.0f} min in the run above.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.ripple_transient",
                                     description="ripple transient of one unit cell against the quasi-static reading")
    parser.add_argument("--netlist", required=True, help="netlist holding the dac_unit subcircuit")
    parser.add_argument("--source", required=True, help="a sentence naming where the netlist came from")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--fripple", type=float, help="ripple frequency of the transient, Hz (default: the corner's)")
    parser.add_argument("--command", required=True, help="the command that generates the report")
    parser.add_argument("--run", required=True, help="a sentence naming the date, the commit and the machine")
    parser.add_argument("--started", type=float, default=time.time(), help="start of the whole target, Unix seconds")
    arguments = parser.parse_args(argv)

    try:
        entry = corner("tt")
        fclk = entry["params"]["fclk"]
        fripple = arguments.fripple or entry["params"]["fripple"]
        cycles = int(deck_parameter("cycles", r"(\d+)"))
        samples = round(cycles * fclk / fripple)
        if cycles < 1 or abs(samples - cycles * fclk / fripple) > 1e-6:
            raise BenchError(f"{cycles} periods of {fripple:g} Hz are not a whole number of clock periods")
        load = deck_parameter("cbus", r"(\d+(?:\.\d+)?)f") * 1e-15
        lead = int(deck_parameter("lead", r"(\d+)"))
        head = header(entry, fripple)
        out = Path(arguments.out)

        # read the netlist
        try:
            netlist = Path(arguments.netlist).read_text()
        except OSError as error:
            raise BenchError(f"cannot read {arguments.netlist} ({error.strerror})") from None
        if not re.search(r"^\.subckt dac_unit\s", netlist, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{arguments.netlist} holds no dac_unit subcircuit")
        cells = {"extracted": netlist, "standin": standin()}

        # run the quasi-static pairs and pick each cell's worst level
        with ThreadPoolExecutor(len(cells)) as pool:
            statics = dict(zip(cells, pool.map(lambda name: quasi_static(out / f"{name}_static", head, cells[name]),
                                               cells)))
        levels = {name: worst_level(statics[name][0]) for name in cells}
        for name in cells:
            errors = statics[name][0]
            progress(f"{name} quasi-static: d=0 {errors[0] * 1e6:.4g} uV, d=1 {errors[1] * 1e6:.4g} uV")

        # run the transients with the worst level held
        with ThreadPoolExecutor(len(cells)) as pool:
            transients = dict(zip(cells, pool.map(
                lambda name: transient(out / f"{name}_transient", head, cells[name], levels[name], samples, cycles),
                cells)))
    except (BenchError, KitError) as error:
        print(f"ripple-transient: {error}", file=sys.stderr)
        return 1

    fullscale = entry["params"]["fullscale"]
    limit = row_limit()
    hand = standin_hand(entry, fclk)
    rows = []
    for name, title in (("extracted", "`dac_unit`, extracted"), ("standin", "Stand-in")):
        errors, figures, static_seconds = statics[name]
        amplitude, mean, transient_seconds = transients[name]
        progress(f"{name} transient: {amplitude * 1e6:.4g} uV at d={levels[name]}, mean output {mean:.6f} V")
        rows.append({"name": title, "level": levels[name], "static": errors[levels[name]], "transient": amplitude,
                     "static_seconds": static_seconds, "transient_seconds": transient_seconds})
    worst = max(dbfs(rows[0]["static"], fullscale), dbfs(rows[0]["transient"], fullscale))
    rows[0]["note"] = (
        f"The extracted cell reads {dbfs(rows[0]['static'], fullscale):.1f} dBFS quasi-statically and "
        f"{dbfs(rows[0]['transient'], fullscale):.1f} dBFS in the transient, at least {limit - worst:.0f} dB below "
        f"the row of {limit:g} dBFS. Its paths from `vdrv` to the output are the coupling of the driver's gate nets "
        "to the top-plate wiring, the junctions of the PMOS devices, whose n-well is `vdrv`, and the settling "
        "residue of the plates.")
    rows[1]["note"] = (
        f"The stand-in has ideal switches and a phase-2 resistance of {STANDIN_RON / 1e3:g} kOhm times "
        f"vdd / v(vdrv) on every plate, so its plates settle faster on a higher supply. By hand, the first-order "
        f"residue at the reading gives {hand * 1e6:.4g} uV ({dbfs(hand, fullscale):.2f} dBFS) on each level, near "
        "the row, where an error is there to see.")
    pace = rows[0]["transient_seconds"] / (samples + lead)
    print(report(rows, entry, arguments, fripple, samples, cycles, lead, load, pace))
    return 0


if __name__ == "__main__":
    sys.exit(main())
