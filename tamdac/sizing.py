# Unit capacitor and switch sizing

import json
import math
import sys
from pathlib import Path

import numpy as np

from tamdac.characterise import EDGES, GATE_SIGNALS, SPEC, pick_corners
from tamdac.kit import KIT, KitError, cmim_model, kit_root, read_corners, spec_row, tech_params, thermal_energy

ELEMENT_COUNTS = (8, 16, 32)
NOISE_SHARE = 0.25          # of the noise row's power
SETTLE_MARGIN = 3.0
NON_OVERLAP_NS = 2.0
EARLY_OPENING_NS = 1.0      # the top-plate switch opens before the bottom-plate phase ends
STEP = 2.0                  # V, full-scale differential step
BAND = 2e-3                 # V
PLATE_WIRING = 12.2e-15     # F, the bottom plate's wiring in dac_unit extracted with R and C
RIPPLE_MARGIN_DB = 10.0
RESIDUE_FLOOR = 1e-6        # V, where the integrated residue hands over to the exponential tail
SWEEPS = "build/sizing/sweeps"


class SizingError(Exception):
    pass


def table_lines(path, kind):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read the {kind} {path}: {error.strerror}") from None
    return [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]


def width_header(path, body, names):
    """Widths in um from a header line such as 'edge w0.3u w0.4u ...', which must increase."""
    if not body or body[0][1].split()[:len(names)] != list(names):
        raise SizingError(f"{path}: no header line '{' '.join(names)} w...u'")
    widths = []
    for word in body[0][1].split()[len(names):]:
        try:
            widths.append(float(word.removeprefix("w").removesuffix("u")))
        except ValueError:
            raise SizingError(f"{path}: {word!r} is not a width") from None
    if not widths or widths != sorted(set(widths)):
        raise SizingError(f"{path}: the widths are missing or not increasing")
    return widths


def numbers(path, number, line, count, skip=0):
    try:
        values = [float(word) for word in line.split()[skip:]]
    except ValueError:
        raise SizingError(f"{path}: line {number} is garbled: {line!r}") from None
    if len(values) != count:
        raise SizingError(f"{path}: line {number} has {len(values)} columns, not {count}")
    if not all(math.isfinite(value) for value in values):
        raise SizingError(f"{path}: line {number} has a value that is not finite")
    return values


def read_gate_table(path, drive):
    """Plate voltages and the on-resistance at each width at one gate drive: (widths_um, [(v, [r, ...]), ...])."""
    body = table_lines(path, "sweep table")
    widths = width_header(path, body, ("gate_v", "plate_v"))
    rows = []
    for number, line in body[1:]:
        values = numbers(path, number, line, len(widths) + 2)
        if min(values[2:]) <= 0:
            raise SizingError(f"{path}: line {number} has a resistance that is not finite and positive")
        if abs(values[0] - drive) < 1e-6:
            rows.append((values[1], values[2:]))
    if len(rows) < 2:
        raise SizingError(f"{path}: fewer than two plate voltages at a gate drive of {drive:g} V")
    return widths, rows


def width_rows(path, kind, first, names, positive):
    """Named rows of a table with one column for each width: (widths_um, {name: [value, ...]})."""
    body = table_lines(path, kind)
    widths = width_header(path, body, (first,))
    rows = {}
    for number, line in body[1:]:
        name = line.split()[0]
        values = numbers(path, number, line, len(widths), skip=1)
        if positive and min(values) <= 0:
            raise SizingError(f"{path}: line {number} has a value that is not positive")
        if name in rows:
            raise SizingError(f"{path}: {name} appears twice")
        rows[name] = values
    if set(rows) != set(names):
        raise SizingError(f"{path}: expected the rows {', '.join(sorted(names))}")
    return widths, rows


def read_edge_table(path):
    return width_rows(path, "edge table", "edge", EDGES, True)


def read_overlap_table(path):
    return width_rows(path, "overlap table", "device", ("sg13_hv_nmos", "sg13_hv_pmos"), True)


def at_width(widths, values, width):
    """A value interpolated linearly in width between the swept widths."""
    if not widths[0] - 1e-9 <= width <= widths[-1] + 1e-9:
        raise SizingError(f"width {width:g} um is outside the swept widths {widths[0]:g} to {widths[-1]:g} um")
    return float(np.interp(width, widths, values))


def read_driver_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SizingError(f"cannot read the driver table {path}: {error.strerror}") from None
    delays = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            value = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: garbled line {line!r}")
        delays[words[0]] = value
    expected = {f"{name}_{suffix}" for name in GATE_SIGNALS for suffix in ("on", "onb")}
    if set(delays) != expected:
        raise SizingError(f"{path}: expected the delays {', '.join(sorted(expected))}")
    return delays


def resistance_curve(widths, rows, width, low, high):
    """Plate voltages from low to high and the on-resistance at one width, with conductance interpolated in width."""
    if not widths[0] <= width <= widths[-1]:
        raise SizingError(f"width {width:g} um is outside the swept widths {widths[0]:g} to {widths[-1]:g} um")
    voltages = [v for v, _ in rows]
    if min(voltages) > low + 1e-9 or max(voltages) < high - 1e-9:
        raise SizingError(f"the sweep covers {min(voltages):g} to {max(voltages):g} V, not {low:g} to {high:g} V")
    index = max(i for i, w in enumerate(widths) if w <= width)
    upper = min(index + 1, len(widths) - 1)
    share = 0.0 if upper == index else (width - widths[index]) / (widths[upper] - widths[index])
    curve = []
    for voltage, resistances in rows:
        if low - 1e-9 <= voltage <= high + 1e-9:
            conductance = (1 - share) / resistances[index] + share / resistances[upper]
            curve.append((voltage, 1 / conductance))
    return curve


def worst_resistance(widths, rows, width, low, high):
    """Largest on-resistance over plate voltages low..high at one width."""
    return max(r for _, r in resistance_curve(widths, rows, width, low, high))


def plate_error(curve, capacitance, start, final, points=4000):
    """Times and remaining errors of one plate that settles from start to final through the swept resistance.

    With dV/dt = (final - V) / (R(V) C), the time to reach an error e is C times the integral of R over ln(e),
    which is taken on a fine grid of ln(e) down to RESIDUE_FLOOR.
    """
    voltages = np.array([v for v, _ in curve])
    resistances = np.array([r for _, r in curve])
    logs = np.linspace(math.log(abs(final - start)), math.log(RESIDUE_FLOOR), points)
    errors = np.exp(logs)
    plate = final - math.copysign(1.0, final - start) * errors
    along = np.interp(plate, voltages, resistances)
    steps = (along[1:] + along[:-1]) / 2 * (logs[:-1] - logs[1:])
    return np.concatenate(([0.0], np.cumsum(steps))) * capacitance, errors


def predicted_settling(curve, capacitance, middle, high, low, band=BAND):
    """Time for the differential output of two plates, one going from middle to high and one to low, to enter the band."""
    times_up, errors_up = plate_error(curve, capacitance, middle, high)
    times_down, errors_down = plate_error(curve, capacitance, middle, low)

    def error(time):
        return np.interp(time, times_up, errors_up) + np.interp(time, times_down, errors_down)

    early, late = 0.0, max(times_up[-1], times_down[-1])
    if error(late) > band:
        raise SizingError("the plates do not reach the band within the integrated range")
    for _ in range(100):
        middle_time = (early + late) / 2
        early, late = (middle_time, late) if error(middle_time) > band else (early, middle_time)
    return late


def residue_log(curve, capacitance, start, final, time):
    """Natural log of the error left on one plate at a time after its switch closes."""
    times, errors = plate_error(curve, capacitance, start, final)
    if time <= times[-1]:
        return float(np.interp(time, times, np.log(errors)))

    # below the floor the plate is within a microvolt of the reference, so it decays through R_on there
    tail = np.interp(final, [v for v, _ in curve], [r for _, r in curve]) * capacitance
    return math.log(RESIDUE_FLOOR) - (time - times[-1]) / tail


def ripple_error(curves, capacitance, middle, high, low, time, kicks=None):
    """Change of the full-scale differential output when the gate drive rises by the ripple, as (sign, ln|change|).

    curves and kicks hold the on-resistance curve and the plate's start offset at the gate drive raised (+1) and
    lowered (-1) by the ripple. Both plates start at middle plus the kick, and their residues at the time are
    shortfalls of the output, so the change is half of the lowered drive's shortfall less the raised one's.
    """
    kicks = kicks or {1: 0.0, -1: 0.0}
    terms = []
    for sense, sign in ((1, -1.0), (-1, 1.0)):
        for final in (high, low):
            terms.append((sign, residue_log(curves[sense], capacitance, middle + kicks[sense], final, time)))

    # sum in the log domain so that residues far below the smallest double stay finite
    top = max(log for _, log in terms)
    total = sum(sign * math.exp(log - top) for sign, log in terms) / 2
    if total == 0:
        raise SizingError("the ripple terms cancel exactly, so the prediction has no magnitude")
    return math.copysign(1.0, total), top + math.log(abs(total))


def pick_driver(edges, minimum):
    """Least swept driver width whose every edge at every corner finishes inside the non-overlap."""
    widths = next(iter(edges.values()))[0]
    for name, (other, _) in edges.items():
        if other != widths:
            raise SizingError(f"the edge table of {name} has other driver widths than the first corner's")
    for index, width in enumerate(widths):
        latest = {}
        for name, (_, rows) in edges.items():
            edge = max(rows, key=lambda key: rows[key][index])
            latest[name] = {"edge": edge, "finish_ns": rows[edge][index],
                            "margin_ns": NON_OVERLAP_NS - rows[edge][index]}
        if all(item["margin_ns"] > 0 for item in latest.values()):
            binding = min(latest, key=lambda name: latest[name]["margin_ns"])
            return {"width_um": width, "at_minimum": abs(width - minimum) < 1e-9, "non_overlap_ns": NON_OVERLAP_NS,
                    "swept_um": widths, "binding_corner": binding, "margin_ns": latest[binding]["margin_ns"],
                    "corners": latest}
    raise SizingError(f"no swept driver width from {widths[0]:g} to {widths[-1]:g} um finishes every edge inside "
                      f"the {NON_OVERLAP_NS:g} ns non-overlap at every corner")


def unit_side(capacitance, model, temp, grid, limits):
    """Smallest square side on the grid whose capacitance reaches the given one."""
    # solve area * s^2 + 4 * edge * s = C / factor, then round up to the grid
    target = capacitance / model.factor(temp)
    side = (-4 * model.edge + math.sqrt(16 * model.edge ** 2 + 4 * model.area * target)) / (2 * model.area)
    steps = math.ceil(round(side * 1e6 / grid, 6))
    side_um = round(steps * grid, 6)
    if side_um < limits["Mim_a"]:
        side_um = math.ceil(round(limits["Mim_a"] / grid, 6)) * grid
    if side_um ** 2 < limits["Mim_f"]:
        side_um = math.ceil(round(math.sqrt(limits["Mim_f"]) / grid, 6)) * grid
    if side_um ** 2 > limits["Mim_g"]:
        raise SizingError(f"the unit needs a {side_um:g} um square, above the largest MIM "
                          f"(rule MIM.g, {limits['Mim_g']:g} um2)")
    return round(side_um, 6)


def predict_ripple(corner, width, sweeps, plate, overlap, reading):
    """Full-scale output error from a quasi-static ripple on vdrv, from the residue and the overlap charge."""
    vdd, ripple = corner.vdd, corner.param("ripple")
    vcm, vrefn, vrefp = corner.param("vcm"), corner.param("vrefn"), corner.param("vrefp")
    path = sweeps / f"gate_{corner.name}.txt"
    curves = {}
    for sense in (1, -1):
        widths, rows = read_gate_table(path, vdd + sense * ripple)
        curves[sense] = resistance_curve(widths, rows, width, vrefn, vrefp)

    # the phase-2 NMOS gate rises to vdrv and the PMOS gate falls from it, each through its plate-side overlap
    widths, rows = overlap
    nmos, pmos = at_width(widths, rows["sg13_hv_nmos"], width), at_width(widths, rows["sg13_hv_pmos"], width)
    kicks = {sense: (nmos - pmos) * (vdd + sense * ripple) / plate for sense in (1, -1)}

    sign, log = ripple_error(curves, plate, vcm, vrefp, vrefn, reading, kicks)
    settle_sign, settle_log = ripple_error(curves, plate, vcm, vrefp, vrefn, reading)
    value = math.exp(log)
    if value == 0:
        raise SizingError(f"the ripple error at {corner.name} (e^{log:.1f} V) is below the smallest double")
    total, settle = sign * value, settle_sign * math.exp(settle_log)
    fullscale = corner.param("fullscale")
    return {"ripple_v": value, "ripple_dbfs": 20 * (log / math.log(10) - math.log10(fullscale)),
            "ripple_signed_v": total, "ripple_settle_v": settle, "ripple_overlap_v": total - settle,
            "overlap_nmos_ff": nmos * 1e15, "overlap_pmos_ff": pmos * 1e15}


def size(elements=32, budget=None, sweeps=SWEEPS, spec=SPEC, kit=KIT, wiring=PLATE_WIRING):
    if elements not in ELEMENT_COUNTS:
        raise SizingError(f"{elements} elements: the tool sizes 8, 16 or 32")
    root = kit_root(kit)
    corners = read_corners(spec)
    noise_row = spec_row(spec, "noise")
    ripple_goal = spec_row(spec, "ripple")["max"] - RIPPLE_MARGIN_DB
    if budget is None:
        budget = noise_row["max"] + 10 * math.log10(NOISE_SHARE)
    if not (isinstance(budget, (int, float)) and math.isfinite(budget) and budget < 0):
        raise SizingError(f"the noise budget {budget!r} is not a negative number of dBFS")
    limits = tech_params(root, ("grid", "Mim_a", "Mim_f", "Mim_g", "nmosHV_minW", "nmosHV_maxW", "nmosHV_minL",
                                "pmosHV_minW", "pmosHV_maxW", "pmosHV_minL"))
    grid = limits["grid"]
    sweeps = Path(sweeps)

    # unit capacitor from the sampled noise at the hottest corner and the low-capacitance corner
    first = corners[0]
    fullscale, fclk, fband = first.param("fullscale"), first.param("fclk"), first.param("fband")
    share = 2 * fband / fclk
    allowed = fullscale ** 2 / 2 * 10 ** (budget / 10)
    hottest = max(corner.temp for corner in corners)
    low = cmim_model(root, "bcs")
    needed = 4 * thermal_energy(hottest) * share / (elements * allowed)
    side = unit_side(needed, low, hottest, grid, limits)
    side_m = side * 1e-6
    unit = {"side_um": side, "needed_ff": needed * 1e15, "bcs_hot_ff": low.capacitance(side_m, side_m, hottest) * 1e15,
            "budget_dbfs": budget, "temp": hottest}

    # switch width from settling at every corner
    tables, edges, overlaps = {}, {}, {}
    for corner in corners:
        tables[corner.name] = (read_gate_table(sweeps / f"gate_{corner.name}.txt", corner.vdd),
                               read_driver_table(sweeps / f"driver_{corner.name}.txt"))
        edges[corner.name] = read_edge_table(sweeps / f"edges_{corner.name}.txt")
        overlaps[corner.name] = read_overlap_table(sweeps / f"overlap_{corner.name}.txt")
    transfer = 0.5 / fclk * 1e9 - NON_OVERLAP_NS - EARLY_OPENING_NS
    window = transfer / SETTLE_MARGIN
    minimum = max(limits["nmosHV_minW"], limits["pmosHV_minW"])
    maximum = min(limits["nmosHV_maxW"], limits["pmosHV_maxW"])

    def predict(corner, width):
        (widths, rows), delays = tables[corner.name]
        model = cmim_model(root, corner.cap)
        c_unit = model.capacitance(side_m, side_m, corner.temp)
        plate = c_unit + wiring
        vrefn, vrefp = corner.param("vrefn"), corner.param("vrefp")
        curve = resistance_curve(widths, rows, width, vrefn, vrefp)
        resistance = max(r for _, r in curve)
        tau = resistance * plate * 1e9
        driver = max(delays.values())
        bound = driver + math.log(STEP / BAND) * tau
        settle = driver + predicted_settling(curve, plate, corner.param("vcm"), vrefp, vrefn) * 1e9
        noise = 4 * thermal_energy(corner.temp) / (elements * c_unit) * share
        return {"unit_ff": c_unit * 1e15, "plate_ff": plate * 1e15, "r_on_kohm": resistance / 1e3, "tau_ns": tau,
                "driver_ns": driver, "settle_bound_ns": bound, "margin": transfer / bound, "settle_ns": settle,
                "noise_v2": noise, "noise_dbfs": 10 * math.log10(noise / (fullscale ** 2 / 2))}

    # widen from the kit's minimum on its grid until every corner keeps the margin
    first_steps = steps = math.ceil(round(minimum / grid, 6))
    while True:
        width = round(steps * grid, 6)
        if width > maximum:
            raise SizingError(f"no switch width up to the PCell's maximum of {maximum:g} um settles in "
                              f"{window:.2f} ns at every corner")
        figures = {corner.name: predict(corner, width) for corner in corners}
        if all(item["settle_bound_ns"] <= window for item in figures.values()):
            break
        steps += 1

    # driver width from the edge finish, then the ripple at the chosen switch width
    driver = pick_driver(edges, minimum)
    for corner in corners:
        figures[corner.name].update(edge_ns=driver["corners"][corner.name]["finish_ns"],
                                    edge_margin_ns=driver["corners"][corner.name]["margin_ns"])
        figures[corner.name].update(predict_ripple(corner, width, sweeps, figures[corner.name]["plate_ff"] * 1e-15,
                                                   overlaps[corner.name], transfer * 1e-9))
        figures[corner.name]["ripple_margin_db"] = ripple_goal - figures[corner.name]["ripple_dbfs"]
        if figures[corner.name]["ripple_margin_db"] < 0:
            raise SizingError(f"the predicted ripple at {corner.name} is {figures[corner.name]['ripple_dbfs']:.2f} "
                              f"dBFS, above {ripple_goal:g} dBFS ({RIPPLE_MARGIN_DB:g} dB below the ripple row)")

    return {
        "elements": elements,
        "kit": kit,
        "unit": unit,
        "switch": {"wn_um": width, "wp_um": width, "ln_um": limits["nmosHV_minL"], "lp_um": limits["pmosHV_minL"],
                   "at_minimum": steps == first_steps},
        "driver": {key: value for key, value in driver.items() if key != "corners"},
        "settle": {"window_ns": transfer, "margin": SETTLE_MARGIN, "step_v": STEP, "band_v": BAND,
                   "plate_wiring_ff": wiring * 1e15},
        "ripple": {"reading_ns": transfer, "goal_dbfs": ripple_goal, "code": 32,
                   "overlap": "cgsol at the operating point with both gates at vdd and the plate at vcm"},
        "corners": figures,
    }


def table(result, names):
    unit, switch, driver = result["unit"], result["switch"], result["driver"]
    lines = [f"unit: {unit['side_um']:g} um square, {unit['bcs_hot_ff']:.2f} fF at bcs and {unit['temp']:g} C "
             f"(needs {unit['needed_ff']:.2f} fF for {unit['budget_dbfs']:.2f} dBFS)",
             f"switch: W {switch['wn_um']:g} um, L {switch['ln_um']:g} / {switch['lp_um']:g} um"
             + (" (the kit's minimum width)" if switch["at_minimum"] else ""),
             f"driver: W {driver['width_um']:g} um" + (" (the kit's minimum width)" if driver["at_minimum"] else "")
             + f", last edge {driver['margin_ns']:.3f} ns inside the {driver['non_overlap_ns']:g} ns non-overlap "
             f"at {driver['binding_corner']}",
             f"ripple: {result['ripple']['goal_dbfs']:g} dBFS allowed, read {result['ripple']['reading_ns']:.2f} ns "
             f"after the phase-2 switch closes",
             f"{'corner':<8} {'C_u fF':>7} {'R_on kOhm':>9} {'tau ns':>7} {'driver ns':>9} {'bound ns':>8} "
             f"{'margin':>6} {'settle ns':>9} {'noise dBFS':>10} {'edge ns':>7} {'ripple V':>9} {'ripple dBFS':>11}"]
    for name in names:
        item = result["corners"][name]
        lines.append(f"{name:<8} {item['unit_ff']:7.2f} {item['r_on_kohm']:9.2f} {item['tau_ns']:7.3f} "
                     f"{item['driver_ns']:9.3f} {item['settle_bound_ns']:8.2f} {item['margin']:6.2f} "
                     f"{item['settle_ns']:9.2f} {item['noise_dbfs']:10.2f} {item['edge_ns']:7.3f} "
                     f"{item['ripple_v']:9.2e} {item['ripple_dbfs']:11.1f}")
    return "\n".join(lines)


def parse_arguments(arguments):
    """Element count and budget from the command line's words."""
    try:
        elements = int(arguments.elements)
    except ValueError:
        raise SizingError(f"--elements {arguments.elements!r} is not a whole number") from None
    budget = None
    if arguments.budget is not None:
        try:
            budget = float(arguments.budget)
        except ValueError:
            raise SizingError(f"the noise budget {arguments.budget!r} is not a negative number of dBFS") from None
    return elements, budget


def main(arguments):
    out = Path(arguments.out or f"build/sizing/dac{arguments.elements}.json")
    try:
        elements, budget = parse_arguments(arguments)
        result = size(elements, budget, arguments.sweeps, arguments.spec, arguments.kit)
        shown = pick_corners(read_corners(arguments.spec), arguments.corner)
    except (KitError, SizingError) as error:
        print(f"tamdac size: {error}", file=sys.stderr)
        if out.exists():
            out.unlink()
        return 2

    # write through a temporary file so no partial JSON is left behind
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".new")
    temporary.write_text(json.dumps(result, indent=2) + "\n")
    temporary.replace(out)
    print(table(result, [corner.name for corner in shown]))
    print(f"size: written to {out}")
    return 0
