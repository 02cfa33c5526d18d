# Kit sweeps for the sizing tool

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tamdac.bench import BenchError, deck_header, run_ngspice
from tamdac.kit import KIT, KitError, kit_root, number, read_corners, tech_params

SPEC = "signoff/dac32.limits.toml"
UNIT_CELL = "cells/dac_unit.spice"
RUNS = "build/sizing/runs"
SWEEP_STEP = 0.025      # V between plate voltages
SWEEP_DRAIN = 0.01      # V across the gate
TRAN_STEP = 10e-12      # s, output step of the driver transients
TRAN_MAX_STEP = 20e-12  # s, largest time step of the driver transients
MAX_POINTS = 100_000    # points that one sweep or transient may ask for
DELAY_HALVES = 4        # half periods of the drawn driver's delay transient
EDGE_HALVES = 4.5       # half periods of the edge transients
WIDTH_POINTS = (0.4, 0.5, 0.7, 1.0, 2.0, 5.0)     # um, between the kit's minimum and maximum
DRIVER_POINTS = (0.5, 1.0, 2.0)                    # um, above the kit's minimum
GATE_SIGNALS = {"phase1": ("phi1", "p1", "p1b"), "phase2_high": ("phi2", "a", "ab"),
                "phase2_low": ("phi2", "b", "bb")}
# phase, which of its pulses, gate signal, and whether the signal rises with the phase
EDGE_SIGNALS = (("phi1", 2, "p1", True), ("phi1", 2, "p1b", False), ("phi2", 1, "a", True),
                ("phi2", 1, "ab", False), ("phi2", 2, "b", True), ("phi2", 2, "bb", False))
EDGES = tuple(f"{signal}_{sense}" for _, _, signal, _ in EDGE_SIGNALS for sense in ("rise", "fall"))
PLATES = ("botp", "botn")


class SweepError(Exception):
    pass


def sweep_widths(limits):
    low = max(limits["nmosHV_minW"], limits["pmosHV_minW"])
    high = min(limits["nmosHV_maxW"], limits["pmosHV_maxW"])
    return [low] + [width for width in WIDTH_POINTS if low < width < high] + [high]


def driver_widths(limits):
    low = max(limits["nmosHV_minW"], limits["pmosHV_minW"])
    high = min(limits["nmosHV_maxW"], limits["pmosHV_maxW"])
    return [low] + [width for width in DRIVER_POINTS if low < width <= high]


def gate_drives(corner):
    """Gate voltages of the sweep: the supply, and the supply moved by the ripple both ways."""
    ripple = corner.param("ripple")
    return [round(corner.vdd - ripple, 6), corner.vdd, round(corner.vdd + ripple, 6)]


def deck_points(corner):
    """Points that each kind of deck asks for at a corner: plate voltages of all drives, or stop over largest step."""
    vrefn, vrefp = corner.param("vrefn"), corner.param("vrefp")
    return {"gate sweep": len(gate_drives(corner)) * ((vrefp - vrefn) / SWEEP_STEP + 1),
            "delay transient": DELAY_HALVES * driver_half(corner) / TRAN_MAX_STEP,
            "edge transient": EDGE_HALVES * driver_half(corner) / TRAN_MAX_STEP}


def check_points(corners, limit=MAX_POINTS):
    """Refuse a deck that asks for more points than the limit, before any ngspice run."""
    for corner in corners:
        for what, points in deck_points(corner).items():
            if not points <= limit:
                raise SweepError(f"the {what} of {corner.name} asks for {points:.4g} points, more than the limit "
                                 f"of {limit}")


def tran_line(halves):
    return f".tran {TRAN_STEP:g} {{{halves:g} * half}} 0 {TRAN_MAX_STEP:g}"


def gate_deck(root, corner, width, lengths):
    vrefn, vrefp = corner.param("vrefn"), corner.param("vrefp")
    sweeps = []
    for index, drive in enumerate(gate_drives(corner)):
        sweeps += [f"alter Vdd dc = {drive:g}", f"alter Vgn dc = {drive:g}",
                   f"dc Vplate {vrefn:g} {vrefp + SWEEP_STEP / 2:g} {SWEEP_STEP:g}",
                   f"let r = {SWEEP_DRAIN:g} / abs(i(Vdrain))", f"wrdata sweep{index}.txt r"]
    sweeps = "\n".join(sweeps)
    head = deck_header(corner.process, after=[f".temp {corner.temp:g}"], capacitors=False, root=root)
    return f"""transmission gate on-resistance and overlap, {corner.name}, {width:g} um
{head}Vdd vdd 0 {corner.vdd:g}
Vgn gn 0 {corner.vdd:g}
Vgp gp 0 {corner.vdd:g}
Vplate plate 0 {corner.param("vcm"):g}
Vdrain side plate 0
XN side gn plate 0 sg13_hv_nmos w={width:g}u l={lengths[0]:g}u ng=1
XP side gp plate vdd sg13_hv_pmos w={width:g}u l={lengths[1]:g}u ng=1
.control
set num_threads=1
op
print @n.xn.nsg13_hv_nmos[cgsol] @n.xp.nsg13_hv_pmos[cgsol]
alter Vgp dc = 0
alter Vdrain dc = {SWEEP_DRAIN:g}
{sweeps}
quit
.endc
.end
"""


def driver_half(corner):
    return 0.5 / corner.param("fclk")


def driver_circuit(root, corner, cell, title):
    """One unit cell clocked through two periods, with d falling in the middle of the second phase 1."""
    head = deck_header(corner.process, corner.cap, after=[f".temp {corner.temp:g}"], root=root)
    vcm = corner.param("vcm")
    half = driver_half(corner)
    return f"""{title}, {corner.name}
{head}.include {cell}
.param vdd={corner.vdd:g} half={half:g} tnov=2n tedge=0.5n
Vdrv vdrv 0 {{vdd}}
Vrefp vrefp 0 {corner.param("vrefp"):g}
Vrefn vrefn 0 {corner.param("vrefn"):g}
Vin in 0 {vcm:g}
Vtop top 0 {vcm:g}
Vphi1 phi1 0 PULSE(0 {{vdd}} {{tnov}} {{tedge}} {{tedge}} {{half - tnov - 2 * tedge}} {{2 * half}})
Vphi2 phi2 0 PULSE(0 {{vdd}} {{half + tnov}} {{tedge}} {{tedge}} {{half - tnov - 2 * tedge}} {{2 * half}})
Vd d 0 PWL(0 {{vdd}} {{2.5 * half}} {{vdd}} {{2.5 * half + tedge}} 0)
xdut d phi1 phi2 in in vrefp vrefn top top vdrv 0 dac_unit
"""


def driver_deck(root, corner, cell):
    vdd = corner.vdd
    return driver_circuit(root, corner, cell, "local driver delay") + tran_line(DELAY_HALVES) + f"""
.control
set num_threads=1
run
meas tran phase1_on trig v(phi1) val={vdd / 2:g} rise=2 targ v(xdut.p1) val={vdd / 2:g} rise=2
meas tran phase1_onb trig v(phi1) val={vdd / 2:g} rise=2 targ v(xdut.p1b) val={vdd / 2:g} fall=2
meas tran phase2_high_on trig v(phi2) val={vdd / 2:g} rise=1 targ v(xdut.a) val={vdd / 2:g} rise=1
meas tran phase2_high_onb trig v(phi2) val={vdd / 2:g} rise=1 targ v(xdut.ab) val={vdd / 2:g} fall=1
meas tran phase2_low_on trig v(phi2) val={vdd / 2:g} rise=2 targ v(xdut.b) val={vdd / 2:g} rise=1
meas tran phase2_low_onb trig v(phi2) val={vdd / 2:g} rise=2 targ v(xdut.bb) val={vdd / 2:g} fall=1
quit
.endc
.end
"""


def edge_deck(root, corner, cell):
    signals = " ".join(f"v(xdut.{signal})" for _, _, signal, _ in EDGE_SIGNALS)
    return driver_circuit(root, corner, cell, "local driver edges") + tran_line(EDGE_HALVES) + f"""
.control
set num_threads=1
set wr_singlescale
run
wrdata edges.txt v(phi1) v(phi2) {signals}
quit
.endc
.end
"""


def driver_cell(cell, width, path):
    """A copy of the unit cell with every MOS off the bottom plates at one width."""
    lines = []
    for line in cell.read_text().splitlines():
        words = line.split()
        if (len(words) > 5 and words[0].upper().startswith("X") and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos")
                and not set(words[1:5]) & set(PLATES)):
            line, count = re.subn(r"\bw=\S+", f"w={width:g}u", line)
            if count != 1:
                raise SweepError(f"{cell}: {words[0]} has no single width")
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def crossings(times, values, level):
    """Times at which a waveform crosses a level, in either direction, by linear interpolation."""
    above = values >= level
    found = []
    for index in (above[1:] != above[:-1]).nonzero()[0]:
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def edge_finishes(path, vdd, half):
    """Edge finish of every gate signal in ns: 50 % of its phase at the pin to the last 10 % or 90 % crossing."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: cannot read the waveforms ({error})") from None
    if data.shape[1] != 3 + len(EDGE_SIGNALS) or len(data) < 2:
        raise SweepError(f"{path}: expected {3 + len(EDGE_SIGNALS)} columns of waveforms")
    times = data[:, 0]
    phases = {"phi1": data[:, 1], "phi2": data[:, 2]}
    finishes = {}
    for column, (phase, pulse, signal, follows) in enumerate(EDGE_SIGNALS, 3):
        middle = crossings(times, phases[phase], vdd / 2)
        if len(middle) < 2 * pulse:
            raise SweepError(f"{path}: {phase} has fewer than {pulse} pulses")
        for turn, trigger in (("on", middle[2 * pulse - 2]), ("off", middle[2 * pulse - 1])):
            rises = follows == (turn == "on")
            level = 0.9 * vdd if rises else 0.1 * vdd
            window = (times >= trigger) & (times <= trigger + half / 2)
            found = crossings(times[window], data[window, column], level)
            settled = data[window, column][-1]
            if not found or (settled > level) != rises:
                raise SweepError(f"{path}: {signal} does not {'rise' if rises else 'fall'} past "
                                 f"{level:g} V after {phase} turns {turn}")
            finishes[f"{signal}_{'rise' if rises else 'fall'}"] = (found[-1] - trigger) * 1e9
    return finishes


def time_edges(root, corner, cell, width, folder):
    folder.mkdir(parents=True, exist_ok=True)
    copy = driver_cell(cell, width, folder.resolve() / f"dac_unit_driver_{width:g}.spice")
    run_ngspice(folder, edge_deck(root, corner, copy), root=root)
    return edge_finishes(folder / "edges.txt", corner.vdd, 0.5 / corner.param("fclk"))


def sweep_gate(root, corner, width, lengths, folder):
    """On-resistance against plate voltage at each gate drive, and the overlap capacitances on the plate side."""
    output = run_ngspice(folder, gate_deck(root, corner, width, lengths), root=root)
    overlap = re.findall(r"^@n\.x([np])\.nsg13_hv_[np]mos\[cgsol\]\s*=\s*(\S+)", output, re.MULTILINE)
    if sorted(device for device, _ in overlap) != ["n", "p"]:
        raise SweepError(f"{folder}: the overlap capacitances were not printed (see run.log)")
    overlap = {device: number(value, f"{folder} cgsol") for device, value in overlap}
    drives = {}
    for index, drive in enumerate(gate_drives(corner)):
        rows = []
        for line in (folder / f"sweep{index}.txt").read_text().splitlines():
            words = line.split()
            if len(words) != 2:
                raise SweepError(f"{folder}/sweep{index}.txt: unexpected line {line!r}")
            rows.append((float(words[0]), float(words[1])))
        if not rows:
            raise SweepError(f"{folder}/sweep{index}.txt holds no points")
        drives[drive] = rows
    return drives, overlap


def measure_driver(root, corner, cell, folder):
    output = run_ngspice(folder, driver_deck(root, corner, cell), root=root)
    found = dict(re.findall(r"^(phase\w+)\s*=\s*(\S+)", output, re.MULTILINE))
    delays = {}
    for name in GATE_SIGNALS:
        for suffix in ("on", "onb"):
            key = f"{name}_{suffix}"
            if key not in found:
                raise SweepError(f"{folder}: the driver delay {key} was not measured (see run.log)")
            delays[key] = number(found[key], key) * 1e9
    return delays


def write_table(path, lines):
    temporary = path.with_suffix(".new")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def pick_corners(corners, names):
    """The named corners of the specification, or all of them."""
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    for name in names:
        if name not in known:
            raise KitError(f"unknown corner {name!r}; the specification has {', '.join(known)}")
    return [corner for corner in corners if corner.name in names]


def characterise(out, spec=SPEC, cell=UNIT_CELL, kit=KIT, jobs=None, names=None, runs=RUNS,
                 command="tamdac characterise"):
    root = kit_root(kit)
    corners = pick_corners(read_corners(spec), names)
    limits = tech_params(root, ("nmosHV_minW", "nmosHV_maxW", "pmosHV_minW", "pmosHV_maxW", "nmosHV_minL",
                                "pmosHV_minL"))
    lengths = (limits["nmosHV_minL"], limits["pmosHV_minL"])
    widths = sweep_widths(limits)
    drivers = driver_widths(limits)
    cell = Path(cell).resolve()
    if not cell.is_file():
        raise SweepError(f"the unit cell's schematic {cell} is missing")
    out = Path(out)
    runs = Path(runs)
    jobs = jobs or len(os.sched_getaffinity(0))

    check_points(corners)

    # sweep every switch width and time every driver width at every corner, and the drawn driver once
    tasks = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in corners:
            for width in widths:
                folder = runs / f"gate_{corner.name}_{width:g}"
                tasks.append((corner, "gate", width, pool.submit(sweep_gate, root, corner, width, lengths, folder)))
            for width in drivers:
                folder = runs / f"edges_{corner.name}_{width:g}"
                tasks.append((corner, "edges", width, pool.submit(time_edges, root, corner, cell, width, folder)))
            folder = runs / f"driver_{corner.name}"
            tasks.append((corner, "driver", None, pool.submit(measure_driver, root, corner, cell, folder)))
        results = {}
        for corner, kind, width, future in tasks:
            found = results[corner.name, kind, width] = future.result()
            if kind == "driver":
                print(f"characterise: {corner.name}, drawn driver: {max(found.values()):.3f} ns to 50 %", flush=True)
            elif kind == "edges":
                print(f"characterise: {corner.name}, driver width {width:g} um: last edge finishes at "
                      f"{max(found.values()):.3f} ns", flush=True)
            else:
                worst = max(r for _, r in found[0][corner.vdd])
                print(f"characterise: {corner.name}, width {width:g} um: worst {worst / 1e3:.2f} kOhm, overlap "
                      f"{found[1]['n'] * 1e15:.4f} / {found[1]['p'] * 1e15:.4f} fF", flush=True)

    # one table of each kind for each corner
    for corner in corners:
        where = (f"corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
                 f"sg13_hv_nmos l={lengths[0]:g}u and sg13_hv_pmos l={lengths[1]:g}u")
        header = " ".join(f"w{width:g}u" for width in widths)
        lines = [f"# Generated by `{command}`",
                 f"# on-resistance in ohm of one transmission gate at {SWEEP_DRAIN * 1e3:g} mV, {where}, "
                 f"NMOS gate and PMOS n-well at gate_v, PMOS gate at 0 V",
                 "gate_v plate_v " + header]
        for drive in gate_drives(corner):
            voltages = [v for v, _ in results[corner.name, "gate", widths[0]][0][drive]]
            for index, voltage in enumerate(voltages):
                values = []
                for width in widths:
                    row = results[corner.name, "gate", width][0][drive]
                    if len(row) != len(voltages) or abs(row[index][0] - voltage) > 1e-9:
                        raise SweepError(f"the sweeps of {corner.name} do not share their plate voltages")
                    values.append(f"{row[index][1]:.6g}")
                lines.append(f"{drive:.4f} {voltage:.4f} " + " ".join(values))
        write_table(out / f"gate_{corner.name}.txt", lines)

        lines = [f"# Generated by `{command}`",
                 f"# overlap capacitance in F on the plate side of one transmission gate (cgsol at the operating "
                 f"point), both gates at {corner.vdd:g} V and the plate at {corner.param('vcm'):g} V, {where}",
                 "device " + header]
        for device, model in (("n", "sg13_hv_nmos"), ("p", "sg13_hv_pmos")):
            lines.append(model + " " + " ".join(f"{results[corner.name, 'gate', width][1][device]:.6g}"
                                                for width in widths))
        write_table(out / f"overlap_{corner.name}.txt", lines)

        lines = [f"# Generated by `{command}`",
                 f"# edge finish in ns from the 50 % point of a phase at the pin to the last crossing of 10 % or "
                 f"90 % of vdrv, {where}, every MOS of {cell.name} off the bottom plates at the column's width",
                 "edge " + " ".join(f"w{width:g}u" for width in drivers)]
        for edge in EDGES:
            lines.append(edge + " " + " ".join(f"{results[corner.name, 'edges', width][edge]:.4f}"
                                               for width in drivers))
        write_table(out / f"edges_{corner.name}.txt", lines)

        delays = results[corner.name, "driver", None]
        lines = [f"# Generated by `{command}`",
                 f"# delay in ns from the 50 % point of a phase at the pin to the 50 % point of a gate signal, "
                 f"{where}, from {cell.name}"]
        lines += [f"{name} {value:.4f}" for name, value in delays.items()]
        write_table(out / f"driver_{corner.name}.txt", lines)
    return corners, widths


def main(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        characterise(out, spec=arguments.spec, cell=arguments.cell, kit=arguments.kit, jobs=arguments.jobs,
                     names=arguments.corner, runs=arguments.runs, command=arguments.command_line)
    except (BenchError, KitError, SweepError) as error:
        print(f"tamdac characterise: {error}", file=sys.stderr)
        return 2
    print(f"characterise: tables written to {out}")
    return 0
