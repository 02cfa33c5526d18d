# Sizing tool and kit sweeps

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tamdac import characterise, sizing
from tamdac.kit import KitError, cmim_model, kit_root, read_corners, thermal_energy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "signoff" / "dac32.limits.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
# half period at 5.12 MHz less 2 ns of non-overlap and 1 ns of early top-plate opening
TRANSFER_NS = 0.5 / 5.12e6 * 1e9 - 3


@pytest.fixture(scope="module")
def result():
    return sizing.size(32, sweeps=CASES, spec=SPEC)


def run_size(tmp_path, *words, sweeps=CASES):
    out = tmp_path / "dac32.json"
    out.write_text("stale")
    command = [sys.executable, "-m", "tamdac", "size", "--sweeps", str(sweeps), "--spec", str(SPEC),
               "--out", str(out), *words]
    print("running", " ".join(command[2:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result, out


# Noise allocation (design review R6)

def test_allocation_against_hand_calculation(result):
    # -106.02 dBFS of (2 V)^2 / 2, in-band share 1/128, 32 elements, 398.15 K
    allowed = 2.0 ** 2 / 2 * 10 ** (-106.0206 / 10)
    hand = 4 * 1.380649e-23 * 398.15 / 128 / (32 * allowed)
    print(f"needed {hand * 1e15:.2f} fF from the formula, {result['unit']['needed_ff']:.2f} fF from the tool")
    assert result["unit"]["needed_ff"] == pytest.approx(hand * 1e15, rel=1e-4)
    assert result["unit"]["budget_dbfs"] == pytest.approx(-106.02, abs=0.01)


def test_unit_is_at_least_107_ff_at_bcs(result):
    unit = result["unit"]
    # 0.9 * 1.5 fF/um2 and 0.04 fF/um, with the model's TC1 = 3.6e-6 and TC2 = 2e-9 at 125 C
    side = unit["side_um"]
    hand = (1.35 * side ** 2 + 0.04 * 4 * side) * (1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2)
    print(f"unit {side} um: {unit['bcs_hot_ff']:.3f} fF at bcs and 125 C, {hand:.3f} fF from the formula")
    assert unit["bcs_hot_ff"] == pytest.approx(hand, rel=1e-6)
    assert unit["bcs_hot_ff"] >= 107.0
    assert unit["bcs_hot_ff"] >= unit["needed_ff"]

    # one grid step less would fall short
    smaller = side - 0.005
    assert (1.35 * smaller ** 2 + 0.16 * smaller) * (1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2) < unit["needed_ff"]


def test_old_unit_falls_short_of_the_allocation():
    # the review's 8.2 um unit: 92 fF at bcs and -105.4 dBFS
    model = cmim_model(kit_root(), "bcs")
    capacitance = model.capacitance(8.2e-6, 8.2e-6, 125)
    noise = 4 * thermal_energy(125) / (32 * capacitance) / 128
    dbfs = 10 * math.log10(noise / 2)
    print(f"8.2 um: {capacitance * 1e15:.2f} fF, {dbfs:.2f} dBFS")
    assert capacitance * 1e15 == pytest.approx(92.1, abs=0.1)
    assert dbfs == pytest.approx(-105.4, abs=0.05)


def test_corner_noise_and_capacitance(result):
    for name, scale, temp in (("tt", 1.0, 27), ("ss_hot", 1.1, 125), ("ff_cold", 0.9, -40)):
        item = result["corners"][name]
        side = result["unit"]["side_um"]
        factor = 1 + 3.6e-6 * (temp - 27) + 2e-9 * (temp - 27) ** 2
        unit = (scale * 1.5 * side ** 2 + 0.16 * side) * factor
        noise = 4 * 1.380649e-23 * (temp + 273.15) / (32 * unit * 1e-15) / 128
        assert item["unit_ff"] == pytest.approx(unit, rel=1e-6), name
        assert item["noise_v2"] == pytest.approx(noise, rel=1e-6, abs=0), name
        assert item["noise_dbfs"] == pytest.approx(10 * math.log10(noise / 2), abs=1e-6), name


# Switch width from settling

def test_settle_bound_by_hand(result):
    item = result["corners"]["ss_hot"]
    plate = item["unit_ff"] + 12.2
    hand = item["driver_ns"] + math.log(1000) * item["r_on_kohm"] * 1e3 * plate * 1e-15 * 1e9
    assert item["plate_ff"] == pytest.approx(plate)
    assert item["settle_bound_ns"] == pytest.approx(hand, rel=1e-9)
    assert item["margin"] == pytest.approx(TRANSFER_NS / hand, rel=1e-9)


def test_prediction_with_a_constant_resistance():
    # both plates step 1 V, so the output error is 2 V exp(-t / RC)
    curve = [(0.65, 20e3), (1.65, 20e3), (2.65, 20e3)]
    time = sizing.predicted_settling(curve, 130e-15, 1.65, 2.65, 0.65)
    hand = 20e3 * 130e-15 * math.log(2 / 2e-3)
    print(f"constant 20 kOhm: {time * 1e9:.4f} ns, hand {hand * 1e9:.4f} ns")
    assert time == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("slow_side", ["up", "down"])
def test_prediction_follows_the_slower_plate(slow_side):
    # one plate settles through 30 kOhm and the other through 3 kOhm, in either direction
    slow, fast = 30e3, 3e3
    high, low = (slow, fast) if slow_side == "up" else (fast, slow)
    curve = [(0.65, low), (1.64, low), (1.66, high), (2.65, high)]
    time = sizing.predicted_settling(curve, 130e-15, 1.65, 2.65, 0.65)

    # solve exp(-t / RsC) + exp(-t / RfC) = 2 mV by bisection
    early, late = 0.0, 1e-6
    for _ in range(200):
        middle = (early + late) / 2
        error = math.exp(-middle / (slow * 130e-15)) + math.exp(-middle / (fast * 130e-15))
        early, late = (middle, late) if error > 2e-3 else (early, middle)
    print(f"slow {slow_side}: {time * 1e9:.4f} ns, hand {late * 1e9:.4f} ns")
    assert time == pytest.approx(late, rel=2e-3)
    assert time < slow * 130e-15 * math.log(1000)


def test_every_corner_keeps_the_margin(result):
    for name in CORNERS:
        item = result["corners"][name]
        print(f"{name}: bound {item['settle_bound_ns']:.2f} ns, margin {item['margin']:.3f}")
        assert item["margin"] >= 3.0


def test_width_is_the_least_on_the_grid(result):
    width = result["switch"]["wn_um"]
    narrower = round(width - 0.005, 6)
    if narrower < 0.3:
        assert result["switch"]["at_minimum"]
        return
    widths, rows = sizing.read_gate_table(CASES / "gate_ss_hot.txt", 3.0)
    corner = result["corners"]["ss_hot"]
    resistance = sizing.worst_resistance(widths, rows, narrower, 0.65, 2.65)
    settle = corner["driver_ns"] + math.log(1000) * resistance * corner["plate_ff"] * 1e-15 * 1e9
    print(f"{narrower} um would settle in {settle:.2f} ns against {TRANSFER_NS / 3:.2f} ns")
    assert settle > TRANSFER_NS / 3


def write_tables(folder, scale, edge_scale=None):
    """Copies of the committed tables with every resistance, and the edges of some corners, multiplied by a scale."""
    folder.mkdir(exist_ok=True)
    edge_scale = edge_scale or {}
    for corner in CORNERS:
        for kind in ("driver", "overlap"):
            shutil.copy(CASES / f"{kind}_{corner}.txt", folder / f"{kind}_{corner}.txt")
        for kind, skip, factor in (("gate", 2, scale), ("edges", 1, edge_scale.get(corner, 1.0))):
            lines = []
            for line in (CASES / f"{kind}_{corner}.txt").read_text().splitlines():
                words = line.split()
                if line.startswith("#") or words[0] in ("gate_v", "edge"):
                    lines.append(line)
                else:
                    lines.append(" ".join(words[:skip] + [f"{float(word) * factor:.9g}" for word in words[skip:]]))
            (folder / f"{kind}_{corner}.txt").write_text("\n".join(lines) + "\n")
    return folder


def scale_for_minimum(result, margin):
    """The resistance scale at which the kit's minimum gate settles with the given margin at ss_hot."""
    widths, rows = sizing.read_gate_table(CASES / "gate_ss_hot.txt", 3.0)
    corner = result["corners"]["ss_hot"]
    resistance = sizing.worst_resistance(widths, rows, 0.3, 0.65, 2.65)
    allowed = (TRANSFER_NS / margin - corner["driver_ns"]) / (math.log(1000) * corner["plate_ff"] * 1e-6)
    return allowed / resistance


@pytest.mark.parametrize("margin, minimum", [(3.01, True), (2.99, False)], ids=["just_inside", "just_past"])
def test_minimum_width_at_the_margin(tmp_path, result, margin, minimum):
    folder = write_tables(tmp_path / "sweeps", scale_for_minimum(result, margin))
    sized = sizing.size(32, sweeps=folder, spec=SPEC)
    print(f"margin {margin} at 0.3 um: width {sized['switch']['wn_um']} um")
    assert sized["switch"]["at_minimum"] is minimum
    assert (sized["switch"]["wn_um"] == 0.3) is minimum


def test_worst_resistance_in_both_orders(tmp_path):
    rows = [(0.65, [30e3, 10e3]), (1.65, [20e3, 8e3]), (2.65, [10e3, 5e3])]
    assert sizing.worst_resistance([0.3, 1.0], rows, 0.3, 0.65, 2.65) == pytest.approx(30e3)
    reverse = [(0.65, [10e3, 5e3]), (1.65, [20e3, 8e3]), (2.65, [30e3, 10e3])]
    assert sizing.worst_resistance([0.3, 1.0], reverse, 0.3, 0.65, 2.65) == pytest.approx(30e3)

    # conductance halfway between 1/30k and 1/10k at 0.65 V
    halfway = 1 / (0.5 / 30e3 + 0.5 / 10e3)
    assert sizing.worst_resistance([0.3, 1.0], rows, 0.65, 0.65, 2.65) == pytest.approx(halfway)

    # the sweep must cover the plate's range
    with pytest.raises(sizing.SizingError, match="covers"):
        sizing.worst_resistance([0.3, 1.0], rows, 0.3, 0.6, 2.65)
    with pytest.raises(sizing.SizingError, match="outside the swept widths"):
        sizing.worst_resistance([0.3, 1.0], rows, 1.2, 0.65, 2.65)


# Driver width from the edge finish

def edge_rows(finishes):
    """Every edge at the given finish of each width, with p1_rise set apart to carry the latest edge."""
    return {edge: [finish * 0.5 for finish in finishes] for edge in sizing.EDGES} | {"p1_rise": list(finishes)}


@pytest.mark.parametrize("finishes, expected", [
    ((2.5, 1.2, 0.9), 0.5), ((1.2, 2.5, 0.9), 0.3), ((2.5, 2.1, 0.9), 1.0), ((1.99, 1.5, 1.0), 0.3),
], ids=["wider_is_faster", "least_is_faster", "third_width", "least_just_inside"])
def test_driver_is_the_least_width_inside(finishes, expected):
    edges = {name: ([0.3, 0.5, 1.0], edge_rows(finishes)) for name in CORNERS}
    driver = sizing.pick_driver(edges, 0.3)
    print(f"finishes {finishes} ns: {driver['width_um']} um, margin {driver['margin_ns']:.3f} ns")
    assert driver["width_um"] == expected
    assert driver["at_minimum"] is (expected == 0.3)
    index = [0.3, 0.5, 1.0].index(expected)
    assert driver["margin_ns"] == pytest.approx(2.0 - finishes[index])


@pytest.mark.parametrize("slow", ["tt", "ff_cold"])
def test_driver_checks_every_corner(slow):
    # the slow corner passes at the kit's minimum while another corner misses there, in either corner
    edges = {name: ([0.3, 0.5], edge_rows((1.5, 1.0))) for name in CORNERS}
    edges[slow] = ([0.3, 0.5], edge_rows((2.3, 1.8)))
    driver = sizing.pick_driver(edges, 0.3)
    print(f"{slow} late: {driver['width_um']} um, bound by {driver['binding_corner']}")
    assert driver["width_um"] == 0.5 and not driver["at_minimum"]
    assert driver["binding_corner"] == slow
    assert driver["corners"][slow]["edge"] == "p1_rise"
    assert driver["corners"][slow]["finish_ns"] == pytest.approx(1.8)


def scale_for_edges(margin_ns):
    """The scale that puts the latest edge at ss_hot and the kit's minimum driver at the given margin."""
    widths, rows = sizing.read_edge_table(CASES / "edges_ss_hot.txt")
    return (2.0 - margin_ns) / max(values[0] for values in rows.values())


@pytest.mark.parametrize("margin, minimum", [(0.001, True), (-0.001, False)], ids=["just_inside", "just_past"])
def test_driver_at_the_non_overlap(tmp_path, margin, minimum):
    folder = write_tables(tmp_path / "sweeps", 1.0, {"ss_hot": scale_for_edges(margin)})
    sized = sizing.size(32, sweeps=folder, spec=SPEC)
    driver = sized["driver"]
    print(f"ss_hot edges {margin * 1e3:+.0f} ps inside: driver {driver['width_um']} um, "
          f"margin {driver['margin_ns']:.4f} ns at {driver['binding_corner']}")
    assert driver["at_minimum"] is minimum
    assert (driver["width_um"] == 0.3) is minimum
    assert driver["binding_corner"] == "ss_hot"
    if minimum:
        assert driver["margin_ns"] == pytest.approx(margin, abs=1e-6)


def test_no_driver_width_is_refused(tmp_path):
    # every swept width of ss_hot finishes past the non-overlap
    widths, rows = sizing.read_edge_table(CASES / "edges_ss_hot.txt")
    least = min(max(values[index] for values in rows.values()) for index in range(len(widths)))
    folder = write_tables(tmp_path / "sweeps", 1.0, {"ss_hot": 2.01 / least})
    result, out = run_size(tmp_path, sweeps=folder)
    assert result.returncode == 2
    assert "no swept driver width" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1 and not result.stdout
    assert not out.exists()


def test_committed_driver(result):
    driver = result["driver"]
    widths, _ = sizing.read_edge_table(CASES / "edges_ss_hot.txt")
    print(f"driver {driver['width_um']} um of {widths}, margin {driver['margin_ns']:.3f} ns at "
          f"{driver['binding_corner']}")
    assert widths[0] == 0.3 and driver["width_um"] == 0.3 and driver["at_minimum"]
    assert driver["binding_corner"] == "ss_hot"
    for name in CORNERS:
        item = result["corners"][name]
        assert 0 < item["edge_ns"] < 2.0 and item["edge_margin_ns"] == pytest.approx(2.0 - item["edge_ns"])

    # the 50 % delays of the drawn cell stay the settle prediction's driver delay
    assert result["corners"]["ss_hot"]["driver_ns"] == pytest.approx(0.2390)


def test_edge_finish_against_hand_times(tmp_path):
    # a p1 that rings back through 90 % once after its rise, and plain ramps elsewhere
    half, vdd = 97.65625e-9, 3.0
    times = np.linspace(0, 4.5 * half, 45001)

    def pulse(start, width):
        rise = np.clip((times - start) / 0.5e-9, 0, 1)
        fall = np.clip((times - start - width) / 0.5e-9, 0, 1)
        return vdd * (rise - fall)

    phi1 = pulse(2e-9, half - 3e-9) + pulse(2 * half + 2e-9, half - 3e-9)
    phi2 = pulse(half + 2e-9, half - 3e-9) + pulse(3 * half + 2e-9, half - 3e-9)
    columns = [times, phi1, phi2]
    for _, _, signal, follows in characterise.EDGE_SIGNALS:
        source = phi1 if signal.startswith("p1") else phi2
        delayed = np.interp(times - 0.3e-9, times, source)
        columns.append(delayed if follows else vdd - delayed)
    ringing = (times > 2 * half + 2.25e-9 + 0.8e-9) & (times < 2 * half + 2.25e-9 + 1.0e-9)
    columns[3] = np.where(ringing, 0.85 * vdd, columns[3])
    np.savetxt(tmp_path / "edges.txt", np.column_stack(columns))

    finishes = characterise.edge_finishes(tmp_path / "edges.txt", vdd, half)
    # 50 % of the phase at 0.25 ns into its edge; the copy is 0.3 ns late and reaches 90 % or 10 % 0.45 ns into it
    plain = 0.3e-9 + 0.45e-9 - 0.25e-9
    print({edge: round(value, 4) for edge, value in finishes.items()})
    assert finishes["p1_rise"] == pytest.approx(1.0, abs=0.01)
    for edge in sizing.EDGES:
        if edge != "p1_rise":
            assert finishes[edge] == pytest.approx(plain * 1e9, abs=1e-3), edge

    # a signal that never finishes its edge is refused
    columns[5] = np.full_like(times, 0.5 * vdd)
    np.savetxt(tmp_path / "edges.txt", np.column_stack(columns))
    with pytest.raises(characterise.SweepError, match="does not"):
        characterise.edge_finishes(tmp_path / "edges.txt", vdd, half)


def test_driver_cell_changes_only_the_driver(tmp_path):
    copy = characterise.driver_cell(ROOT / "cells" / "dac_unit.spice", 0.7, tmp_path / "cell.spice")
    sizes = schematic_sizes(copy)
    for name, (model, width, _) in sizes.items():
        on_plate = name in {f"X{kind}{number}" for kind in "NP" for number in range(1, 7)} or model == "cap_cmim"
        assert width == (schematic_sizes()[name][1] if on_plate else 0.7), name


# Ripple prediction

def constant_curve(resistance):
    return [(0.65, resistance), (1.65, resistance), (2.65, resistance)]


@pytest.mark.parametrize("raised, lowered", [(20e3, 22e3), (22e3, 20e3)], ids=["raised_faster", "raised_slower"])
def test_ripple_against_closed_form(raised, lowered):
    # both plates step 1 V through a constant resistance, so each leaves exp(-t / RC) at the reading instant
    capacitance, time = 130e-15, TRANSFER_NS * 1e-9
    curves = {1: constant_curve(raised), -1: constant_curve(lowered)}
    sign, log = sizing.ripple_error(curves, capacitance, 1.65, 2.65, 0.65, time)
    hand = math.exp(-time / (lowered * capacitance)) - math.exp(-time / (raised * capacitance))
    print(f"raised {raised:g}, lowered {lowered:g} ohm: {sign * math.exp(log):.6e} V, hand {hand:.6e} V")
    assert sign * math.exp(log) == pytest.approx(hand, rel=1e-3, abs=0)


def test_ripple_kick_against_closed_form():
    # the plates start 10 mV high, so the one going down crosses 10 mV of 30 kOhm before its 20 kOhm range
    capacitance, time = 130e-15, TRANSFER_NS * 1e-9
    high, low, step = 30e3, 20e3, 1e-4
    curves = {1: [(0.65, low), (1.65, low), (1.65 + step, high), (2.65, high)]}
    curves[-1] = [(voltage, resistance * 1.05) for voltage, resistance in curves[1]]
    kicks = {1: 10.5e-3, -1: 9.5e-3}
    sign, log = sizing.ripple_error(curves, capacitance, 1.65, 2.65, 0.65, time, kicks)

    def shortfall(kick, scale):
        up = (1 - kick) * math.exp(-time / (high * scale * capacitance))
        crossing = high * scale * capacitance * math.log((1 + kick) / 1)
        down = math.exp(-(time - crossing) / (low * scale * capacitance))
        return up + down

    hand = (shortfall(kicks[-1], 1.05) - shortfall(kicks[1], 1.0)) / 2
    print(f"with the kick: {sign * math.exp(log):.6e} V, hand {hand:.6e} V")
    assert sign * math.exp(log) == pytest.approx(hand, rel=0.01, abs=0)


def test_residue_below_the_floor_is_analytic():
    # 94.66 ns through 1 kOhm and 130 fF is 728 time constants, past the smallest double
    time = TRANSFER_NS * 1e-9
    log = sizing.residue_log(constant_curve(1e3), 130e-15, 1.65, 2.65, time)
    print(f"residue ln {log:.4f}, hand {-time / 130e-12:.4f}")
    assert log == pytest.approx(-time / 130e-12, rel=1e-9)
    sign, log = sizing.ripple_error({1: constant_curve(1e3), -1: constant_curve(1.01e3)}, 130e-15, 1.65, 2.65,
                                    0.65, time)
    assert sign > 0 and math.isfinite(log) and log < -700


def test_ripple_of_every_corner(result):
    goal = result["ripple"]["goal_dbfs"]
    assert goal == -70
    for name in CORNERS:
        item = result["corners"][name]
        print(f"{name}: {item['ripple_v']:.3e} V, {item['ripple_dbfs']:.1f} dBFS (settling "
              f"{item['ripple_settle_v']:.3e} V, overlap {item['ripple_overlap_v']:.3e} V)")
        assert item["ripple_v"] > 0 and math.isfinite(item["ripple_dbfs"])
        assert item["ripple_dbfs"] == pytest.approx(20 * math.log10(item["ripple_v"] / 2), abs=1e-6)
        assert item["ripple_v"] == pytest.approx(abs(item["ripple_settle_v"] + item["ripple_overlap_v"]))
        assert item["ripple_dbfs"] < goal
        assert item["ripple_margin_db"] == pytest.approx(goal - item["ripple_dbfs"])


def test_ripple_of_the_tool_against_closed_form(tmp_path):
    # constant tables of 20 kOhm at vdd + ripple and 22 kOhm at vdd - ripple, so the output moves by
    # exp(-t / R- C) - exp(-t / R+ C); the overlap kick is common to both plates and cancels
    folder = constant_tables(write_tables(tmp_path / "sweeps", 1.0), 22e3, 20e3)
    sized = sizing.size(32, sweeps=folder, spec=SPEC)
    time = TRANSFER_NS * 1e-9
    for name in CORNERS:
        item = sized["corners"][name]
        plate = item["plate_ff"] * 1e-15
        hand = math.exp(-time / (22e3 * plate)) - math.exp(-time / (20e3 * plate))
        print(f"{name}: {item['ripple_signed_v']:.6e} V, hand {hand:.6e} V, {item['ripple_dbfs']:.2f} dBFS, "
              f"overlap share {item['ripple_overlap_v']:.2e} V")
        assert item["ripple_signed_v"] == pytest.approx(hand, rel=1e-4, abs=0)
        assert item["ripple_v"] == pytest.approx(hand, rel=1e-4, abs=0)
        assert item["ripple_dbfs"] == pytest.approx(20 * math.log10(hand / 2), abs=1e-3)
        assert abs(item["ripple_overlap_v"]) < 1e-6 * hand


def constant_tables(folder, lowered, raised, names=CORNERS, nominal=21e3):
    """Gate tables of one resistance at each gate drive for the named corners."""
    for name, vdd in (("tt", 3.3), ("ss_hot", 3.0), ("ff_cold", 3.6)):
        if name not in names:
            continue
        lines = ["# constant resistance", "gate_v plate_v w0.3u w10u"]
        for drive, resistance in ((vdd - 0.05, lowered), (vdd, nominal), (vdd + 0.05, raised)):
            lines += [f"{drive:.4f} {plate:.4f} {resistance:g} {resistance:g}" for plate in (0.65, 1.65, 2.65)]
        (folder / f"gate_{name}.txt").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("dbfs, inside", [(-70.05, True), (-69.95, False)], ids=["just_inside", "just_past"])
def test_ripple_at_the_goal(tmp_path, result, dbfs, inside):
    # solve exp(-t / R- C) - exp(-t / R+ C) = 2 V x 10^(dBFS / 20) for R- with R+ = 20 kOhm, by bisection
    plate = result["corners"]["ff_cold"]["plate_ff"] * 1e-15
    time, target = TRANSFER_NS * 1e-9, 2 * 10 ** (dbfs / 20)
    low, high = 20e3, 1e6
    for _ in range(200):
        middle = (low + high) / 2
        value = math.exp(-time / (middle * plate)) - math.exp(-time / (20e3 * plate))
        low, high = (middle, high) if value < target else (low, middle)
    folder = constant_tables(write_tables(tmp_path / "sweeps", 1.0), 22e3, 20e3)
    constant_tables(folder, low, 20e3, ["ff_cold"])
    result, out = run_size(tmp_path, sweeps=folder)
    print(f"R- {low / 1e3:.3f} kOhm for {dbfs} dBFS: exit {result.returncode}")
    if inside:
        assert result.returncode == 0
        item = json.loads(out.read_text())["corners"]["ff_cold"]
        assert item["ripple_dbfs"] == pytest.approx(dbfs, abs=1e-3)
    else:
        assert result.returncode == 2
        assert "the predicted ripple at ff_cold is -69.95 dBFS, above -70 dBFS" in result.stderr
        assert not out.exists() and not result.stdout


def test_overlap_against_ac_capacitance(tmp_path):
    # the PMOS is off with its gate on vdd, so its gate-to-plate capacitance is its overlap alone
    root = kit_root()
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    deck = f"""gate to plate capacitance of an off PMOS
.lib {root}/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125
Vdd vdd 0 3.0
Vgp gp 0 3.0 ac 1
Vplate plate 0 1.65
Vside side 0 1.65
XP side gp plate vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
.control
set num_threads=1
ac lin 1 1meg 1meg
print imag(i(Vplate)) / (2 * pi * 1e6)
quit
.endc
.end
"""
    (tmp_path / "ac.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    found = re.findall(r"^imag.* = (\S+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1, run.stdout + run.stderr
    widths, rows = sizing.read_overlap_table(CASES / "overlap_ss_hot.txt")
    table = rows["sg13_hv_pmos"][widths.index(0.3)]
    print(f"0.3 um PMOS at ss_hot: {table * 1e18:.2f} aF in the table, {abs(float(found[0])) * 1e18:.2f} aF from AC")
    assert abs(float(found[0])) == pytest.approx(table, rel=0.02)


# The committed cell holds the tool's sizes

def generator_sizes(path):
    from tamdac.layout import unit
    return unit.read_sizing(path)


def schematic_sizes(path=ROOT / "cells" / "dac_unit.spice"):
    sizes = {}
    for line in path.read_text().splitlines():
        if match := re.match(r"(X\w+) .* (cap_cmim|sg13_hv_nmos|sg13_hv_pmos) w=(\S+)u l=(\S+)u", line):
            sizes[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return sizes


def test_committed_cell_equals_the_tool(result, tmp_path):
    unit, switch = result["unit"], result["switch"]
    expected = {"cap_w": unit["side_um"], "cap_l": unit["side_um"], "switch_wn": switch["wn_um"],
                "switch_ln": switch["ln_um"], "switch_wp": switch["wp_um"], "switch_lp": switch["lp_um"],
                "driver_w": result["driver"]["width_um"]}
    written = tmp_path / "dac32.json"
    written.write_text(json.dumps(result))
    assert generator_sizes(written) == expected

    sizes = schematic_sizes()
    assert sizes["XCP"] == sizes["XCN"] == ("cap_cmim", unit["side_um"], unit["side_um"])
    for number in range(1, 7):
        assert sizes[f"XN{number}"] == ("sg13_hv_nmos", switch["wn_um"], switch["ln_um"]), number
        assert sizes[f"XP{number}"] == ("sg13_hv_pmos", switch["wp_um"], switch["lp_um"]), number


def test_committed_driver_equals_the_tool(result):
    driver = result["driver"]
    off_plate = {}
    for line in (ROOT / "cells" / "dac_unit.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos") and not {"botp", "botn"} & set(words[1:5]):
            off_plate[words[0]] = float(re.search(r"\bw=(\S+)u", line).group(1))
    print(f"driver devices {sorted(off_plate)} at {sorted(set(off_plate.values()))} um, tool {driver['width_um']} um")
    assert len(off_plate) == 18
    assert set(off_plate.values()) == {driver["width_um"]}

    # the layout generator draws the driver at the tool's width, which is the kit's minimum
    assert driver["at_minimum"]


@pytest.mark.parametrize("bench", ["settle", "noise", "ripple", "ripple_unit", "ripple_transient"])
def test_bench_feedback_capacitor_follows_the_unit(result, bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    match = re.search(r"^\.param\s+unit_side\s*=\s*(\S+)u\s*$", deck, re.MULTILINE)
    assert match, f"benches/{bench}.sp has no .param unit_side"
    assert float(match.group(1)) == result["unit"]["side_um"]


# The sweeps against a second method

def test_on_resistance_against_drain_conductances(tmp_path):
    root = kit_root()
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    deck = f"""operating point of one transmission gate
.lib {root}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
Vdd vdd 0 3.3
Vgn gn 0 3.3
Vgp gp 0 0
Vplate plate 0 1.65
Vdrain side plate 0
XN side gn plate 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
XP side gp plate vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
.control
op
print @n.xn.nsg13_hv_nmos[gds] @n.xp.nsg13_hv_pmos[gds]
quit
.endc
.end
"""
    (tmp_path / "op.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    conductances = [float(value) for value in re.findall(r"\[gds\] = (\S+)", run.stdout)]
    assert len(conductances) == 2, run.stdout + run.stderr
    second = 1 / sum(conductances)

    widths, rows = sizing.read_gate_table(CASES / "gate_tt.txt", 3.3)
    swept = [resistances[widths.index(0.3)] for voltage, resistances in rows if abs(voltage - 1.65) < 1e-6]
    print(f"1.65 V at tt: {swept[0]:.1f} ohm swept, {second:.1f} ohm from the drain conductances")
    assert swept[0] == pytest.approx(second, rel=0.02)


def test_tables_name_their_command():
    for corner in CORNERS:
        for kind in ("gate", "driver", "edges", "overlap"):
            first = (CASES / f"{kind}_{corner}.txt").read_text().splitlines()[0]
            assert first == "# Generated by `tamdac characterise --out tests/cases`"


def test_driver_delay_is_short_of_the_non_overlap():
    for corner in CORNERS:
        delays = sizing.read_driver_table(CASES / f"driver_{corner}.txt")
        print(corner, delays)
        assert 0 < max(delays.values()) < 2.0


# Refusals

def garble(folder, name, text):
    folder = write_tables(folder, 1.0)
    (folder / name).write_text(text)
    return folder


@pytest.mark.parametrize("words, message", [
    (["--elements", "12"], "sizes 8, 16 or 32"),
    (["--elements", "many"], "not a whole number"),
    (["--corner", "slow"], "unknown corner 'slow'"),
    (["--budget", "abc"], "not a negative number of dBFS"),
    (["--budget", "3"], "not a negative number of dBFS"),
    (["--budget", "0"], "not a negative number of dBFS"),
    (["--budget", "nan"], "not a negative number of dBFS"),
    (["--kit", "nokit"], "kit nokit is not installed"),
], ids=["elements_12", "elements_word", "corner", "budget_word", "budget_positive", "budget_zero", "budget_nan",
        "nokit"])
def test_refusal(tmp_path, words, message):
    result, out = run_size(tmp_path, *words)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


GATE_HEADER = "gate_v plate_v w0.3u w1u\n"
EDGE_ROWS = "".join(f"{edge} 0.3 0.2\n" for edge in sizing.EDGES)


@pytest.mark.parametrize("name, text, message", [
    ("gate_ss_hot.txt", None, "cannot read the sweep table"),
    ("driver_tt.txt", None, "cannot read the driver table"),
    ("edges_ss_hot.txt", None, "cannot read the edge table"),
    ("overlap_ff_cold.txt", None, "cannot read the overlap table"),
    ("gate_tt.txt", "# header only\n", "no header line"),
    ("gate_tt.txt", "plate_v w0.3u w1u\n0.65 1e4 3e3\n1.65 2e4 3e3\n", "no header line"),
    ("gate_tt.txt", GATE_HEADER + "3.3 0.65 1e4 3e3\n3.3 1.65 2e4\n", "has 3 columns, not 4"),
    ("gate_tt.txt", GATE_HEADER + "3.3 0.65 1e4 3e3\n3.3 1.65 2e4 abc\n", "garbled"),
    ("gate_tt.txt", GATE_HEADER + "3.3 0.65 1e4 3e3\n3.3 1.65 -2e4 3e3\n", "not finite and positive"),
    ("gate_tt.txt", "gate_v plate_v w1u w0.3u\n3.3 0.65 1e4 3e3\n3.3 2.65 2e4 3e3\n", "not increasing"),
    ("gate_tt.txt", GATE_HEADER + "3.3 0.65 1e4 3e3\n3.3 1.65 2e4 3e3\n", "covers"),
    ("gate_tt.txt", GATE_HEADER + "3.25 0.65 1e4 3e3\n3.25 2.65 2e4 3e3\n", "gate drive of 3.3 V"),
    ("driver_ff_cold.txt", "phase1_on 0.1\nphase1_onb 0.1\n", "expected the delays"),
    ("driver_ff_cold.txt", "phase1_on fast\n", "garbled line"),
    ("edges_tt.txt", "edge w0.3u w0.5u\n" + EDGE_ROWS.replace("a_rise 0.3", "a_rise late"), "garbled"),
    ("edges_tt.txt", "edge w0.3u w0.5u\n" + EDGE_ROWS.replace("p1_fall 0.3 0.2\n", ""), "expected the rows"),
    ("edges_tt.txt", "edge w0.3u w0.5u\n" + EDGE_ROWS + "p1_rise 0.3 0.2\n", "appears twice"),
    ("edges_tt.txt", "edge w0.3u w0.5u\n" + EDGE_ROWS.replace("b_fall 0.3 0.2", "b_fall 0.3"), "not 2"),
    ("edges_tt.txt", "edge w0.5u w0.3u\n" + EDGE_ROWS, "not increasing"),
    ("edges_tt.txt", "edge w0.3u w0.6u\n" + EDGE_ROWS, "other driver widths"),
    ("overlap_tt.txt", "device w0.3u\nsg13_hv_nmos 1e-16\n", "expected the rows"),
    ("overlap_tt.txt", "device w0.3u\nsg13_hv_nmos 1e-16\nsg13_hv_pmos -5e-17\n", "not positive"),
    ("overlap_tt.txt", "device w0.3u\nsg13_hv_nmos 1e-16\nsg13_hv_pmos nan\n", "not finite"),
    ("overlap_tt.txt", "device w0.3u\nsg13_hv_nmos 1e-16\nsg13_hv_pmos 5e-17\n", "outside the swept widths"),
], ids=["gate_missing", "driver_missing", "edges_missing", "overlap_missing", "no_header", "old_header",
        "short_row", "word", "negative", "widths_order", "range", "no_drive", "driver_short", "driver_word",
        "edge_word", "edge_short", "edge_twice", "edge_row_short", "edge_widths_order", "edge_widths_differ",
        "overlap_short", "overlap_negative", "overlap_nan", "overlap_width"])
def test_bad_table_is_refused(tmp_path, name, text, message):
    folder = tmp_path / "sweeps"
    if text is None:
        write_tables(folder, 1.0)
        (folder / name).unlink()
    else:
        garble(folder, name, text)
    result, out = run_size(tmp_path, sweeps=folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_json_and_table_of_a_good_run(tmp_path):
    result, out = run_size(tmp_path, "--corner", "ss_hot")
    assert result.returncode == 0
    data = json.loads(out.read_text())
    assert set(data["corners"]) == set(CORNERS)
    assert "ss_hot" in result.stdout and "tt " not in result.stdout
    for item in data["corners"].values():
        assert {"unit_ff", "r_on_kohm", "tau_ns", "settle_bound_ns", "settle_ns", "margin", "noise_v2",
                "noise_dbfs", "edge_ns", "ripple_v", "ripple_dbfs"} <= set(item)
    assert data["driver"]["width_um"] == 0.3 and data["driver"]["at_minimum"]

    # the printed row carries the edge and the ripple of ss_hot
    row = next(line for line in result.stdout.splitlines() if line.startswith("ss_hot"))
    item = data["corners"]["ss_hot"]
    assert row.split()[-3:] == [f"{item['edge_ns']:.3f}", f"{item['ripple_v']:.2e}", f"{item['ripple_dbfs']:.1f}"]
    assert "driver: W 0.3 um (the kit's minimum width)" in result.stdout


def test_plate_wiring_in_the_json(tmp_path):
    # 12.2 fF on botp of dac_unit as extracted with R and C by signoff run on 2026-12-21 (doc/sizing.rst)
    result, out = run_size(tmp_path)
    assert result.returncode == 0
    data = json.loads(out.read_text())
    wiring = data["settle"]["plate_wiring_ff"]
    print(f"plate wiring {wiring} fF in the JSON")
    assert wiring == pytest.approx(12.2, abs=0.05)
    for name, item in data["corners"].items():
        assert item["plate_ff"] - item["unit_ff"] == pytest.approx(wiring, rel=1e-9), name


# Kit sweeps

def characterise_command(tmp_path, *words, spec=SPEC):
    return [sys.executable, "-m", "tamdac", "characterise", "--out", str(tmp_path / "sweeps"),
            "--runs", str(tmp_path / "runs"), "--spec", str(spec), *words]


TABLES = [f"{kind}_{corner}.txt" for corner in CORNERS for kind in ("gate", "driver", "edges", "overlap")]
BUILT = ROOT / "build" / "sizing" / "sweeps"


def sizing_inputs(makefile=ROOT / "Makefile"):
    """The sources of the kit's tables, as the Makefile lists them."""
    found = re.findall(r"^SIZING_INPUTS := (.+)$", makefile.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{makefile} has {len(found)} SIZING_INPUTS lines"
    return [ROOT / name for name in found[0].split()]


def table_problem(built, committed, inputs):
    """None when a table that make wrote equals the committed copy and is newer than its sources."""
    if not built.is_file():
        return f"{built} is missing; make sizing writes it"
    older = [path.name for path in inputs if path.stat().st_mtime > built.stat().st_mtime]
    if older:
        return f"{built} is older than {', '.join(older)}; make sizing writes it again"
    new = built.read_text().splitlines()
    old = committed.read_text().splitlines()
    if not new or new[0] != "# Generated by `tamdac characterise --out build/sizing/sweeps`":
        return f"{built} does not name the command of make sizing on its first line"
    if new[1:] != old[1:]:
        line = next((index for index, (a, b) in enumerate(zip(new, old)) if index and a != b), min(len(new), len(old)))
        return f"{built.name} differs from the committed copy from line {line + 1} on; make sweeps rewrites it"
    return None


@pytest.mark.parametrize("name", TABLES)
def test_built_tables_equal_the_committed_ones(name):
    # make runs every sweep at every corner before the tests, so the kit's tables are compared here, not run again
    problem = table_problem(BUILT / name, CASES / name, sizing_inputs())
    print(problem or f"{name}: build/sizing/sweeps equals tests/cases from the second line on")
    assert problem is None


def test_table_check_fails_on_a_missing_stale_or_changed_table(tmp_path):
    committed = CASES / "gate_tt.txt"
    lines = committed.read_text().splitlines()
    built = tmp_path / "gate_tt.txt"
    source = tmp_path / "characterise.py"
    source.write_text("")
    assert "is missing" in table_problem(built, committed, [source])

    # a table that make wrote after its source
    built.write_text("\n".join(["# Generated by `tamdac characterise --out build/sizing/sweeps`"] + lines[1:]) + "\n")
    os.utime(source, (1e9, 1e9))
    assert table_problem(built, committed, [source]) is None

    # one resistance changed in the last digit of the fourth row
    changed = built.read_text().splitlines()
    changed[3] = changed[3][:-1] + str((int(changed[3][-1]) + 1) % 10)
    built.write_text("\n".join(changed) + "\n")
    assert "from line 4 on" in table_problem(built, committed, [source])

    # the last row cut off
    built.write_text("\n".join(changed[:3] + lines[3:-1]) + "\n")
    assert f"from line {len(lines)} on" in table_problem(built, committed, [source])

    # a source edited after the table
    os.utime(source, (built.stat().st_mtime + 10,) * 2)
    assert "is older than characterise.py" in table_problem(built, committed, [source])

    # the committed first line, which names another command
    built.write_text(committed.read_text())
    os.utime(source, (1e9, 1e9))
    assert "does not name the command" in table_problem(built, committed, [source])
    built.write_text("")
    assert "does not name the command" in table_problem(built, committed, [source])


def test_sizing_inputs_are_the_makefiles(tmp_path):
    names = [path.relative_to(ROOT).as_posix() for path in sizing_inputs()]
    assert names == ["tamdac/characterise.py", "tamdac/bench.py", "tamdac/kit.py", "cells/dac_unit.spice",
                     "signoff/dac32.limits.toml"]
    assert all(path.is_file() for path in sizing_inputs())
    makefile = tmp_path / "Makefile"
    makefile.write_text((ROOT / "Makefile").read_text().replace("SIZING_INPUTS :=", "SIZING_SOURCES :="))
    with pytest.raises(AssertionError, match="0 SIZING_INPUTS lines"):
        sizing_inputs(makefile)


def test_deck_points_against_hand_counts():
    # three gate drives of 81 plate voltages, 0.65 V to 2.65 V in 25 mV; 4 and 4.5 half periods at 5.12 MHz
    # (390.625 ns and 439.45 ns) in steps of 20 ps
    points = characterise.deck_points(read_corners(SPEC)[0])
    print(points)
    assert points == pytest.approx({"gate sweep": 243, "delay transient": 19531.25, "edge transient": 21972.66},
                                   abs=0.01)


@pytest.mark.parametrize("limit, refused", [(21972, "edge transient"), (21973, None)],
                         ids=["just_past", "just_inside"])
def test_decks_at_the_point_limit(limit, refused):
    # the edge transient asks for the most points
    if refused:
        with pytest.raises(characterise.SweepError, match=f"the {refused} of tt asks for .* more than the limit"):
            characterise.check_points(read_corners(SPEC), limit)
    else:
        characterise.check_points(read_corners(SPEC), limit)


def test_slow_clock_is_refused_before_ngspice_runs(tmp_path):
    # A clock a million times slower asks the driver transients for 2e10 points
    spec = tmp_path / "slow.limits.toml"
    text = SPEC.read_text()
    assert text.count("fclk = 5.12e6") == 3
    spec.write_text(text.replace("fclk = 5.12e6", "fclk = 5.12"))
    result = subprocess.run(characterise_command(tmp_path, "--corner", "tt", spec=spec), cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stderr)
    assert result.returncode != 0
    assert "more than the limit of 100000" in result.stderr
    assert not list((tmp_path / "sweeps").glob("*.txt"))


@pytest.mark.parametrize("words, message", [
    (["--kit", "nokit"], "kit nokit is not installed"),
    (["--corner", "slow"], "unknown corner 'slow'"),
    (["--cell", "cells/none.spice"], "schematic"),
])
def test_characterise_refusal(tmp_path, words, message):
    command = [sys.executable, "-m", "tamdac", "characterise", "--out", str(tmp_path / "sweeps"),
               "--spec", str(SPEC), *words]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list((tmp_path / "sweeps").glob("*.txt"))


def test_corners_come_from_the_specification():
    names = [corner.name for corner in read_corners(SPEC)]
    assert names == list(CORNERS)
    with pytest.raises(KitError, match="not TOML"):
        read_corners(CASES / "gate_tt.txt")
