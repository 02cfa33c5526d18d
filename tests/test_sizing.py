# Sizing tool and kit sweeps

import ast
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tamdac import sizing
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
        assert item["noise_v2"] == pytest.approx(noise, rel=1e-6), name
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
    widths, rows = sizing.read_gate_table(CASES / "gate_ss_hot.txt")
    corner = result["corners"]["ss_hot"]
    resistance = sizing.worst_resistance(widths, rows, narrower, 0.65, 2.65)
    settle = corner["driver_ns"] + math.log(1000) * resistance * corner["plate_ff"] * 1e-15 * 1e9
    print(f"{narrower} um would settle in {settle:.2f} ns against {TRANSFER_NS / 3:.2f} ns")
    assert settle > TRANSFER_NS / 3


def write_tables(folder, scale):
    """Copies of the committed tables with every resistance multiplied by scale."""
    folder.mkdir(exist_ok=True)
    for corner in CORNERS:
        shutil.copy(CASES / f"driver_{corner}.txt", folder / f"driver_{corner}.txt")
        lines = []
        for line in (CASES / f"gate_{corner}.txt").read_text().splitlines():
            words = line.split()
            if line.startswith("#") or words[0] == "plate_v":
                lines.append(line)
            else:
                lines.append(" ".join([words[0]] + [f"{float(word) * scale:.9g}" for word in words[1:]]))
        (folder / f"gate_{corner}.txt").write_text("\n".join(lines) + "\n")
    return folder


def scale_for_minimum(result, margin):
    """The resistance scale at which the kit's minimum gate settles with the given margin at ss_hot."""
    widths, rows = sizing.read_gate_table(CASES / "gate_ss_hot.txt")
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


# The committed cell holds the tool's sizes

def generator_sizes():
    tree = ast.parse((ROOT / "cells" / "dac_unit.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", "") == "DEFAULTS" for target in node.targets):
            return ast.literal_eval(node.value)
    raise AssertionError("cells/dac_unit.py has no DEFAULTS")


def schematic_sizes():
    sizes = {}
    for line in (ROOT / "cells" / "dac_unit.spice").read_text().splitlines():
        if match := re.match(r"(X\w+) .* (cap_cmim|sg13_hv_nmos|sg13_hv_pmos) w=(\S+)u l=(\S+)u", line):
            sizes[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return sizes


def test_committed_cell_equals_the_tool(result):
    unit, switch = result["unit"], result["switch"]
    expected = {"cap_w": unit["side_um"], "cap_l": unit["side_um"], "switch_wn": switch["wn_um"],
                "switch_ln": switch["ln_um"], "switch_wp": switch["wp_um"], "switch_lp": switch["lp_um"]}
    assert generator_sizes() == expected

    sizes = schematic_sizes()
    assert sizes["XCP"] == sizes["XCN"] == ("cap_cmim", unit["side_um"], unit["side_um"])
    for number in range(1, 7):
        assert sizes[f"XN{number}"] == ("sg13_hv_nmos", switch["wn_um"], switch["ln_um"]), number
        assert sizes[f"XP{number}"] == ("sg13_hv_pmos", switch["wp_um"], switch["lp_um"]), number


def test_settle_bench_feedback_capacitor_follows_the_unit(result):
    deck = (ROOT / "benches" / "settle.sp").read_text()
    match = re.search(r"^\.param\s+unit_side\s*=\s*(\S+)u\s*$", deck, re.MULTILINE)
    assert match, "benches/settle.sp has no .param unit_side"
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

    widths, rows = sizing.read_gate_table(CASES / "gate_tt.txt")
    swept = [resistances[widths.index(0.3)] for voltage, resistances in rows if abs(voltage - 1.65) < 1e-6]
    print(f"1.65 V at tt: {swept[0]:.1f} ohm swept, {second:.1f} ohm from the drain conductances")
    assert swept[0] == pytest.approx(second, rel=0.02)


def test_tables_name_their_command():
    for corner in CORNERS:
        for kind in ("gate", "driver"):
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


@pytest.mark.parametrize("name, text, message", [
    ("gate_ss_hot.txt", None, "cannot read the sweep table"),
    ("driver_tt.txt", None, "cannot read the driver table"),
    ("gate_tt.txt", "# header only\n", "no header line"),
    ("gate_tt.txt", "plate_v w0.3u w1u\n0.65 1e4 3e3\n1.65 2e4\n", "has 2 columns, not 3"),
    ("gate_tt.txt", "plate_v w0.3u w1u\n0.65 1e4 3e3\n1.65 2e4 abc\n", "garbled"),
    ("gate_tt.txt", "plate_v w0.3u w1u\n0.65 1e4 3e3\n1.65 -2e4 3e3\n", "not finite and positive"),
    ("gate_tt.txt", "plate_v w1u w0.3u\n0.65 1e4 3e3\n2.65 2e4 3e3\n", "not increasing"),
    ("gate_tt.txt", "plate_v w0.3u w1u\n0.65 1e4 3e3\n1.65 2e4 3e3\n", "covers"),
    ("driver_ff_cold.txt", "phase1_on 0.1\nphase1_onb 0.1\n", "expected the delays"),
    ("driver_ff_cold.txt", "phase1_on fast\n", "garbled line"),
], ids=["gate_missing", "driver_missing", "no_header", "short_row", "word", "negative", "widths_order", "range",
        "driver_short", "driver_word"])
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
                "noise_dbfs"} <= set(item)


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
