# Element weights

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

from tamdac.encoder import ELEMENT_COUNTS
from tamdac.kit import KitError, cmim_model, kit_root

# The model's 55 mOhm series resistor gives omega R C of about 4e-14 at 1 MHz, far below the digits read.
FREQUENCY = 1e6

BUSES = {"topp": "p", "topn": "n"}
CAPACITOR = "cap_cmim"
KIT_CELLS = frozenset("""
    bondpad cap_cmim cap_rfcmim cparasitic dantenna ddnwpsub diodevdd_2kv diodevdd_4kv diodevss_2kv
    diodevss_4kv dpantenna dpwdnw isolbox nmoscl_2 nmoscl_4 npn13g2 npn13g2_5t npn13g2l npn13g2l_5t
    npn13g2v npn13g2v_5t ntap1 pnpmpa ptap1 rhigh rparasitic rppd rsil schottky_nbl1 sg13_hv_nmos
    sg13_hv_pmos sg13_hv_svaricap sg13_lv_nmos sg13_lv_pmos
""".split())
SUFFIXES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6", "m": "1e-3", "u": "1e-6",
            "n": "1e-9", "p": "1e-12", "f": "1e-15"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


class WeightError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    element: int
    side: str
    path: str
    w: float
    l: float
    m: float = 1.0


def spice_number(text, where="value"):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise WeightError(f"{where}: garbled value {text!r}")

    # scale in decimal so that 10u reads as exactly 1e-05
    value = float(Decimal(match.group(1)) * Decimal(SUFFIXES.get((match.group(2) or "").lower(), "1")))
    if not math.isfinite(value):
        raise WeightError(f"{where}: garbled value {text!r}")
    return value


def spice_lines(path):
    """Logical lines of a SPICE file in lower case, with their first line numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WeightError(f"{path}: cannot read the netlist ({error.strerror or error})") from None
    if not text.strip():
        raise WeightError(f"{path}: the netlist is empty")

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WeightError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for number, line in spice_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        keyword = tokens[0]

        # open and close definitions
        if keyword == ".subckt":
            if current is not None:
                raise WeightError(f"{where}: .subckt inside {current['name']}")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise WeightError(f"{where}: garbled line {line!r}")
            pins = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                pins.append(token)
            if len(set(pins)) != len(pins):
                raise WeightError(f"{where}: garbled line {line!r}")
            if tokens[1] in subcircuits:
                raise WeightError(f"{where}: subcircuit {tokens[1]} is defined twice")
            current = {"name": tokens[1], "pins": pins, "lines": []}
        elif keyword == ".ends":
            if current is None or (len(tokens) > 1 and tokens[1] != current["name"]) or len(tokens) > 2:
                raise WeightError(f"{where}: garbled line {line!r}")
            subcircuits[current["name"]] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc", ".lib"):
            raise WeightError(f"{where}: {keyword} is not followed, give the netlist in one file")

        # keep the instances
        elif keyword.startswith("."):
            continue
        elif not keyword[0].isalpha():
            raise WeightError(f"{where}: garbled line {line!r}")
        elif current is not None and keyword[0] == "x":
            current["lines"].append((where, tokens))

    if current is not None:
        raise WeightError(f"{path}: subcircuit {current['name']} has no .ends")
    return subcircuits


def unit_elements(schematic, cell):
    """Element of every unit instance of the array's schematic, from the d[k] net on its d pin.

    The schematic is one file or several, such as the array's and the unit cell's.
    """
    files = [schematic] if isinstance(schematic, (str, os.PathLike)) else list(schematic)
    subcircuits = {}
    for path in files:
        for name, subcircuit in read_subcircuits(path).items():
            if name in subcircuits:
                raise WeightError(f"{path}: subcircuit {name} is defined twice")
            subcircuits[name] = subcircuit
    schematic = " and ".join(map(str, files))
    if cell not in subcircuits:
        raise WeightError(f"{schematic}: no subcircuit {cell}")
    elements = {}
    for where, tokens in subcircuits[cell]["lines"]:
        model = tokens[-1]
        if model not in subcircuits or "d" not in subcircuits[model]["pins"]:
            continue
        node = tokens[1 + subcircuits[model]["pins"].index("d")]
        match = re.fullmatch(r"d\[(\d+)\]", node)
        if not match:
            raise WeightError(f"{where}: the d pin of {tokens[0]} is on {node}, not on a port d[k]")
        elements[tokens[0]] = int(match.group(1))
    if not elements:
        raise WeightError(f"{schematic}: {cell} has no unit with a d pin")
    return elements


# Extracted pieces keep the name of their net before "__"; bottom plates carry the unit's instance
TOP_PIECE = re.compile(r"(topp|topn)(?:__\S*)?")
BOTTOM_PIECE = re.compile(r"(x\w+?)_bot([pn])(?:__\S*)?")
SUPPLY_PIECE = re.compile(r"vss(?:__\S*)?")


def read_flat_capacitors(top, schematic, cell):
    """Capacitors of an extracted, flat array, each given its element by the unit its bottom plate names."""
    elements = unit_elements(schematic, cell)
    capacitors = []
    for where, tokens in top["lines"]:
        split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        nodes, model = tokens[1:split - 1], tokens[split - 1]
        if model != CAPACITOR:
            continue
        parameters = dict(token.split("=", 1) for token in tokens[split:])
        if len(nodes) != 2 or not {"w", "l"} <= parameters.keys() <= {"w", "l", "m"}:
            raise WeightError(f"{where}: {CAPACITOR} needs two nodes, w and l, and at most m")
        size = {key: spice_number(value, where) for key, value in parameters.items()}

        # leave dummies out, both plates on vss
        if all(SUPPLY_PIECE.fullmatch(node) for node in nodes):
            continue
        top_match, bottom_match = TOP_PIECE.fullmatch(nodes[0]), BOTTOM_PIECE.fullmatch(nodes[1])
        if not top_match or not bottom_match:
            raise WeightError(f"{where}: {tokens[0]} is on {nodes[0]} and {nodes[1]}, not on a top-plate bus "
                              f"and the bottom plate of a unit")
        side = BUSES[top_match.group(1)]
        instance = bottom_match.group(1)
        if bottom_match.group(2) != side:
            raise WeightError(f"{where}: {tokens[0]} joins {nodes[0]} to the {bottom_match.group(2)} bottom plate "
                              f"of {instance}")
        if instance not in elements:
            raise WeightError(f"{where}: {tokens[0]} is on a bottom plate of {instance}, which the schematic "
                              f"{schematic} does not hold")
        capacitors.append(Capacitor(elements[instance], side, tokens[0], size["w"], size["l"], size.get("m", 1.0)))
    return capacitors


def read_capacitors(path, cell="dac32", schematic=None):
    """Every cap_cmim below `cell` with its element and side, in netlist order.

    A capacitor that belongs to no element and whose top plate is on neither bus is a dummy and is
    left out. A flat netlist, one extracted from the layout, is read only with the array's schematic,
    whose units give the element of every bottom plate.
    """
    subcircuits = read_subcircuits(path)
    cell = cell.lower()
    if cell not in subcircuits:
        raise WeightError(f"{path}: no subcircuit {cell}")
    top = subcircuits[cell]
    for bus in BUSES:
        if bus not in top["pins"]:
            raise WeightError(f"{path}: subcircuit {cell} has no port {bus}")

    # check the element ports
    element_of = {pin: int(match.group(1)) for pin in top["pins"]
                  if (match := re.fullmatch(r"d\[(\d+)\]", pin))}
    ports = sorted(element_of.values())
    if len(ports) not in ELEMENT_COUNTS or ports != list(range(len(ports))):
        raise WeightError(f"{path}: {cell} has {len(ports)} element ports d[k], expected "
                          f"d[0] up to d[7], d[15] or d[31]")

    # read an extracted array by its units' names
    flat = any(tokens[-1] == CAPACITOR or CAPACITOR in tokens for _, tokens in top["lines"])
    if flat and schematic is not None:
        capacitors = read_flat_capacitors(top, schematic, cell)
        check_sides(path, ports, capacitors)
        return capacitors

    # flatten below the cell
    capacitors = []

    def expand(subcircuit, nets, prefix, unit_d, stack):
        for where, tokens in subcircuit["lines"]:
            name = tokens[0]
            split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
            if any("=" not in token for token in tokens[split:]) or split < 3:
                raise WeightError(f"{where}: garbled line {' '.join(tokens)!r}")
            nodes, model = tokens[1:split - 1], tokens[split - 1]
            parameters = dict(token.split("=", 1) for token in tokens[split:])
            local = [nets.get(node, prefix + node) for node in nodes]
            path_name = prefix + name

            if model == CAPACITOR:
                if len(nodes) != 2 or not {"w", "l"} <= parameters.keys() <= {"w", "l", "m"}:
                    raise WeightError(f"{where}: {CAPACITOR} needs two nodes, w and l, and at most m")
                size = {key: spice_number(value, where) for key, value in parameters.items()}
                if min(size.values()) <= 0:
                    raise WeightError(f"{where}: {CAPACITOR} sizes must be positive")
                element = element_of.get(unit_d)
                side = BUSES.get(local[0])
                if element is not None and side:
                    capacitors.append(Capacitor(element, side, path_name, size["w"], size["l"],
                                                size.get("m", 1.0)))
                elif element is not None:
                    raise WeightError(f"{where}: top plate of {path_name} is on {local[0]}, "
                                      f"not on topp or topn")
                elif side:
                    raise WeightError(f"{where}: {path_name} is on {local[0]} but in no cell whose d pin "
                                      f"is on a port d[k] (a flat netlist needs the array's schematic)")
            elif model in subcircuits:
                inner = subcircuits[model]
                if model in stack:
                    raise WeightError(f"{where}: subcircuit {model} instantiates itself")
                if len(nodes) != len(inner["pins"]):
                    raise WeightError(f"{where}: {name} has {len(nodes)} nodes, {model} has "
                                      f"{len(inner['pins'])} pins")
                if parameters:
                    raise WeightError(f"{where}: parameters on {name} are not read")
                inner_nets = dict(zip(inner["pins"], local))
                expand(inner, inner_nets, path_name + ".", inner_nets.get("d", unit_d), stack | {model})
            elif model not in KIT_CELLS:
                raise WeightError(f"{where}: subcircuit {model} is not defined")

    expand(top, {pin: pin for pin in top["pins"]}, "", None, {cell})
    check_sides(path, ports, capacitors)
    return capacitors


def check_sides(path, ports, capacitors):
    """Require one capacitor a side for every element."""
    for element in ports:
        for side in "pn":
            found = [item.path for item in capacitors if item.element == element and item.side == side]
            if len(found) != 1:
                raise WeightError(f"{path}: element {element} has {len(found)} capacitors on side {side} "
                                  f"({', '.join(found) or 'none'})")
    outside = sorted({item.element for item in capacitors} - set(ports))
    if outside:
        raise WeightError(f"{path}: capacitors of elements {outside} that the array has no port for")


def measure_capacitance(capacitors, header, folder):
    """Capacitance of every capacitor in farads, each alone on its own node, from one ngspice AC run."""
    if not capacitors:
        raise WeightError("no capacitors to measure")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise WeightError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise WeightError(f"no {spiceinit}")
    header = Path(header).resolve()
    if not header.is_file():
        raise WeightError(f"no header {header}")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise WeightError("ngspice is not on PATH")

    # write the deck
    # An instance with m above 1 takes one mismatch draw for all its copies, as it does in the netlist.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    lines = ["* element capacitance", f".include {header}", "vdrive drive 0 dc 0 ac 1"]
    for index, item in enumerate(capacitors):
        lines.append(f"vsense{index} drive c{index} dc 0")
        lines.append(f"xc{index} c{index} 0 {CAPACITOR} w={item.w!r} l={item.l!r} m={item.m!r}")
    lines += [".control", "set num_threads=1", "set numdgt=10", f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}"]
    lines += [f"print imag(i(vsense{index}))" for index in range(len(capacitors))]
    lines += [".endc", ".end"]
    deck = folder / "capacitance.sp"
    deck.write_text("\n".join(lines) + "\n")

    # run on one thread
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (folder / "capacitance.log").write_text(output)
    if result.returncode != 0:
        raise WeightError(f"ngspice exited with {result.returncode} in {folder}:\n{output[-2000:]}")
    currents = read_currents(output, len(capacitors))
    return [current / (2 * math.pi * FREQUENCY) for current in currents]


def read_currents(output, count):
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise WeightError("ngspice reported an error:\n" + "\n".join(errors[:10]))
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"imag\(i\(vsense(\d+)\)\)\s*=\s*(\S+)", line.strip())
        if match:
            index = int(match.group(1))
            if index in values:
                raise WeightError(f"ngspice printed the current of capacitor {index} twice")
            try:
                values[index] = float(match.group(2))
            except ValueError:
                raise WeightError(f"ngspice printed a garbled current {line.strip()!r}") from None
    if sorted(values) != list(range(count)):
        raise WeightError(f"ngspice printed {len(values)} of {count} currents")
    currents = [values[index] for index in range(count)]
    for index, current in enumerate(currents):
        if not (math.isfinite(current) and current > 0):
            raise WeightError(f"capacitor {index} drew a current of {current} A, "
                              f"expected finite and positive")
    return currents


def element_weights(capacitors, capacitance):
    if len(capacitors) != len(capacitance):
        raise WeightError(f"{len(capacitors)} capacitors but {len(capacitance)} capacitances")
    count = len(capacitors) // 2
    expected = [(element, side) for element in range(count) for side in "np"]
    if sorted((item.element, item.side) for item in capacitors) != expected:
        raise WeightError("every element needs exactly one capacitor on each side")
    weights = np.zeros(count)
    for item, value in zip(capacitors, capacitance):
        weights[item.element] += value
    return weights


def hand_capacitance(w, l):
    """Area and edge capacitance of one cap_cmim at the typical corner, w and l in metres."""
    try:
        model = cmim_model(kit_root(), "typ")
    except KitError as error:
        raise WeightError(str(error)) from None
    return model.capacitance(w, l, model.tnom)
