# Kit sweeps for the sizing tool

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tamdac.kit import KIT, MODELS, SPICEINIT, KitError, kit_root, number, read_corners, tech_params

SPEC = "signoff/dac32.limits.toml"
UNIT_CELL = "cells/dac_unit.spice"
RUNS = "build/sizing/runs"
SWEEP_STEP = 0.025      # V between plate voltages
SWEEP_DRAIN = 0.01      # V across the gate
WIDTH_POINTS = (0.4, 0.5, 0.7, 1.0, 2.0, 5.0)     # um, between the kit's minimum and maximum
GATE_SIGNALS = {"phase1": ("phi1", "p1", "p1b"), "phase2_high": ("phi2", "a", "ab"),
                "phase2_low": ("phi2", "b", "bb")}


class SweepError(Exception):
    pass


def sweep_widths(limits):
    low = max(limits["nmosHV_minW"], limits["pmosHV_minW"])
    high = min(limits["nmosHV_maxW"], limits["pmosHV_maxW"])
    return [low] + [width for width in WIDTH_POINTS if low < width < high] + [high]


def gate_deck(root, corner, width, lengths):
    models = root / MODELS
    vrefn, vrefp = corner.param("vrefn"), corner.param("vrefp")
    return f"""transmission gate on-resistance, {corner.name}, {width:g} um
.lib {models}/cornerMOShv.lib {corner.mos_lib}
.temp {corner.temp:g}
Vdd vdd 0 {corner.vdd:g}
Vgn gn 0 {corner.vdd:g}
Vgp gp 0 0
Vplate plate 0 {vrefn:g}
Vdrain side plate 0
XN side gn plate 0 sg13_hv_nmos w={width:g}u l={lengths[0]:g}u ng=1
XP side gp plate vdd sg13_hv_pmos w={width:g}u l={lengths[1]:g}u ng=1
.control
set num_threads=1
alter Vdrain dc = {SWEEP_DRAIN:g}
dc Vplate {vrefn:g} {vrefp + SWEEP_STEP / 2:g} {SWEEP_STEP:g}
let r = {SWEEP_DRAIN:g} / abs(i(Vdrain))
wrdata sweep.txt r
quit
.endc
.end
"""


def driver_deck(root, corner, cell):
    models = root / MODELS
    vdd = corner.vdd
    vcm = corner.param("vcm")
    half = 0.5 / corner.param("fclk")
    return f"""local driver delay, {corner.name}
.lib {models}/cornerMOShv.lib {corner.mos_lib}
.lib {models}/cornerCAP.lib {corner.cap_lib}
.temp {corner.temp:g}
.include {cell}
.param vdd={vdd:g} half={half:g} tnov=2n tedge=0.5n
Vdrv vdrv 0 {{vdd}}
Vrefp vrefp 0 {corner.param("vrefp"):g}
Vrefn vrefn 0 {corner.param("vrefn"):g}
Vin in 0 {vcm:g}
Vtop top 0 {vcm:g}
Vphi1 phi1 0 PULSE(0 {{vdd}} {{tnov}} {{tedge}} {{tedge}} {{half - tnov - 2 * tedge}} {{2 * half}})
Vphi2 phi2 0 PULSE(0 {{vdd}} {{half + tnov}} {{tedge}} {{tedge}} {{half - tnov - 2 * tedge}} {{2 * half}})
Vd d 0 PWL(0 {{vdd}} {{2.5 * half}} {{vdd}} {{2.5 * half + tedge}} 0)
xdut d phi1 phi2 in in vrefp vrefn top top vdrv 0 dac_unit
.tran 10p {{4 * half}} 0 20p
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


def run_ngspice(root, folder, deck):
    """Run one deck in its own folder on one thread, beside the kit's .spiceinit."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SweepError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK=root.name, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise SweepError(f"ngspice failed in {folder} (see run.log)")
    return result.stdout


def sweep_gate(root, corner, width, lengths, folder):
    run_ngspice(root, folder, gate_deck(root, corner, width, lengths))
    rows = []
    for line in (folder / "sweep.txt").read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise SweepError(f"{folder}/sweep.txt: unexpected line {line!r}")
        rows.append((float(words[0]), float(words[1])))
    if not rows:
        raise SweepError(f"{folder}/sweep.txt holds no points")
    return rows


def measure_driver(root, corner, cell, folder):
    output = run_ngspice(root, folder, driver_deck(root, corner, cell))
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
    cell = Path(cell).resolve()
    if not cell.is_file():
        raise SweepError(f"the unit cell's schematic {cell} is missing")
    out = Path(out)
    runs = Path(runs)
    jobs = jobs or len(os.sched_getaffinity(0))

    # sweep every width at every corner, and time the driver once at each
    tasks = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in corners:
            for width in widths:
                folder = runs / f"gate_{corner.name}_{width:g}"
                tasks.append((corner, width, pool.submit(sweep_gate, root, corner, width, lengths, folder)))
            folder = runs / f"driver_{corner.name}"
            tasks.append((corner, None, pool.submit(measure_driver, root, corner, cell, folder)))
        results = {}
        for corner, width, future in tasks:
            results[corner.name, width] = future.result()
            if width is None:
                print(f"characterise: {corner.name}, driver: {max(results[corner.name, None].values()):.3f} ns",
                      flush=True)
            else:
                worst = max(r for _, r in results[corner.name, width])
                print(f"characterise: {corner.name}, width {width:g} um: worst {worst / 1e3:.2f} kOhm", flush=True)

    # one table of each kind for each corner
    for corner in corners:
        where = (f"corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
                 f"sg13_hv_nmos l={lengths[0]:g}u and sg13_hv_pmos l={lengths[1]:g}u")
        lines = [f"# Generated by `{command}`",
                 f"# on-resistance in ohm of one transmission gate at {SWEEP_DRAIN * 1e3:g} mV, {where}",
                 "plate_v " + " ".join(f"w{width:g}u" for width in widths)]
        voltages = [v for v, _ in results[corner.name, widths[0]]]
        for index, voltage in enumerate(voltages):
            values = []
            for width in widths:
                row = results[corner.name, width]
                if len(row) != len(voltages) or abs(row[index][0] - voltage) > 1e-9:
                    raise SweepError(f"the sweeps of {corner.name} do not share their plate voltages")
                values.append(f"{row[index][1]:.6g}")
            lines.append(f"{voltage:.4f} " + " ".join(values))
        write_table(out / f"gate_{corner.name}.txt", lines)

        delays = results[corner.name, None]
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
                     names=arguments.corner, command=arguments.command_line)
    except (KitError, SweepError) as error:
        print(f"tamdac characterise: {error}", file=sys.stderr)
        return 2
    print(f"characterise: tables written to {out}")
    return 0
