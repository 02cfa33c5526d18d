# Drawn array wiring

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from tamdac.weights import CAPACITOR, WeightError, spice_lines, spice_number, unit_elements

CELL = "dac32"
UNIT = "cells/dac_unit.spice"
REFERENCES = ("vrefp", "vrefn")
BUSES = {"p": "topp", "n": "topn"}
SWITCHES = ("sg13_hv_nmos", "sg13_hv_pmos")
TABLE = "cells/dac32.wiring"
HEADER = "element instance side plate_ff vrefp_ohm vrefn_ohm"

# Two extractions of one GDS number their nets apart but print the same figures, so a rebuilt table must agree
# with the committed one to within a few steps of its last printed digit.
TOLERANCE_FF = 0.01
TOLERANCE_OHM = 1.0


class WiringError(Exception):
    pass


@dataclass
class Netlist:
    ports: list
    resistors: list     # (node, node, ohm)
    capacitors: list    # (node, node, farad)
    devices: list       # (name, nodes, model)


@dataclass(frozen=True)
class Row:
    plate_ff: float
    vrefp_ohm: float
    vrefn_ohm: float


@dataclass(frozen=True)
class Wiring:
    instances: dict     # element: instance
    rows: dict          # (element, side): Row
    buses: dict         # topp, topn: fF


def ordered(keys):
    """Element and side keys by element, side p ahead of side n."""
    return sorted(keys, key=lambda key: (key[0], "pn".index(key[1])))


def net_of(node):
    """The net an extracted piece belongs to: Magic names each piece NET__suffix."""
    return node.split("__", 1)[0]


def read_netlist(path, cell=CELL):
    """Ports, wiring resistors and capacitors and devices of the flat extracted cell."""
    try:
        lines = spice_lines(path)
    except WeightError as error:
        raise WiringError(str(error)) from None
    netlist, inside = None, False
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()

        # open and close the cell
        if words[0] == ".subckt":
            if inside or len(words) < 2:
                raise WiringError(f"{where}: garbled line {line!r}")
            inside = words[1] == cell
            if inside:
                if netlist is not None:
                    raise WiringError(f"{where}: subcircuit {cell} is defined twice")
                netlist = Netlist([word for word in words[2:] if "=" not in word], [], [], [])
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("."):
            continue

        # wiring resistors and capacitors, then devices
        kind = words[0][0]
        if kind in "rc":
            if len(words) != 4:
                raise WiringError(f"{where}: garbled line {line!r}")
            try:
                value = spice_number(words[3], where)
            except WeightError as error:
                raise WiringError(str(error)) from None
            if value <= 0:
                raise WiringError(f"{where}: {words[0]} is {words[3]}, not positive")
            (netlist.resistors if kind == "r" else netlist.capacitors).append((words[1], words[2], value))
        elif kind == "x":
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if split < 3:
                raise WiringError(f"{where}: garbled line {line!r}")
            netlist.devices.append((words[0], words[1:split - 1], words[split - 1]))
        else:
            raise WiringError(f"{where}: {words[0]} is neither a wiring R or C nor a device X")
    if netlist is None:
        raise WiringError(f"{path}: no subcircuit {cell}")
    if not netlist.resistors:
        raise WiringError(f"{path}: {cell} has no wiring resistors; extract it with parasitics = \"rc\"")
    for first, second, _ in netlist.resistors:
        if net_of(first) != net_of(second):
            raise WiringError(f"{path}: a wiring resistor joins {first} to {second}, two nets")
    return netlist


def wiring_capacitance(netlist, net):
    """Every wiring capacitor with one end on the net, couplings counted whole, in F."""
    total, found = 0.0, False
    for first, second, value in netlist.capacitors:
        if (net_of(first) == net) != (net_of(second) == net):
            total += value
            found = True
    if not found:
        raise WiringError(f"no wiring capacitor touches {net}")
    return total


def transfer_resistances(netlist, net, ground, nodes):
    """Voltages at the nodes for 1 A into each of them, with the ground node held at 0 V: {(node, node): ohm}."""
    pieces = sorted({node for resistor in netlist.resistors for node in resistor[:2] if net_of(node) == net})
    index = {node: number for number, node in enumerate(pieces)}
    if ground not in index:
        raise WiringError(f"{ground} is on no wiring resistor of {net}")
    missing = sorted(set(nodes) - set(index))
    if missing:
        raise WiringError(f"{missing[0]} is on no wiring resistor of {net}")

    # require one piece, then solve the conductance matrix with the ground row taken out
    rows, columns, values = [], [], []
    for first, second, ohm in netlist.resistors:
        if net_of(first) == net:
            one, two = index[first], index[second]
            rows += [one, two, one, two]
            columns += [one, two, two, one]
            values += [1 / ohm, 1 / ohm, -1 / ohm, -1 / ohm]
    matrix = coo_matrix((values, (rows, columns)), shape=(len(pieces),) * 2).toarray()
    _, labels = connected_components(matrix != 0, directed=False)
    apart = [node for node in nodes if labels[index[node]] != labels[index[ground]]]
    if apart:
        raise WiringError(f"{apart[0]} is not joined to {ground} through the wiring of {net}")
    kept = [number for number in range(len(pieces)) if labels[number] == labels[index[ground]] and
            pieces[number] != ground]
    position = {pieces[number]: place for place, number in enumerate(kept)}
    wanted = sorted(set(nodes) - {ground})
    currents = np.zeros((len(kept), len(wanted)))
    for column, node in enumerate(wanted):
        currents[position[node], column] = 1.0
    voltages = np.linalg.solve(matrix[np.ix_(kept, kept)], currents)
    result = {}
    for one in nodes:
        for column, two in enumerate(wanted):
            result[one, two] = 0.0 if one == ground else float(voltages[position[one], column])
        if ground in nodes:
            result[one, ground] = 0.0
    return result


def element_switches(netlist, instance, side):
    """Plate net, the capacitor's bottom node and each switch to a reference, as (plate node, reference node)."""
    plate = f"{instance}_bot{side}"
    capacitors = [nodes for _, nodes, model in netlist.devices if model == CAPACITOR and net_of(nodes[1]) == plate]
    if len(capacitors) != 1:
        raise WiringError(f"{plate} is the bottom plate of {len(capacitors)} {CAPACITOR} devices, not 1")
    if net_of(capacitors[0][0]) != BUSES[side]:
        raise WiringError(f"the {CAPACITOR} on {plate} has its top plate on {capacitors[0][0]}, not on {BUSES[side]}")

    switches, on_plate = {reference: [] for reference in REFERENCES}, 0
    for name, nodes, model in netlist.devices:
        if model not in SWITCHES:
            continue
        if len(nodes) != 4:
            raise WiringError(f"{name} ({model}) has {len(nodes)} nodes, not 4")
        drain, source = nodes[0], nodes[2]
        for inner, outer in ((drain, source), (source, drain)):
            if net_of(inner) == plate:
                on_plate += 1
                if net_of(outer) in switches:
                    switches[net_of(outer)].append((model, inner, outer))
    if on_plate != 6:
        raise WiringError(f"{plate} reaches {on_plate} switch terminals, not the 6 of a unit")
    for reference, found in switches.items():
        if sorted(model for model, _, _ in found) != list(SWITCHES):
            raise WiringError(f"{plate} reaches {reference} through {len(found)} devices, not one NMOS and one PMOS")
    return plate, capacitors[0][1], switches


def measure(netlist, elements):
    """Wiring of every element and side, and the top-plate buses, from an extracted netlist."""
    for port in REFERENCES + tuple(BUSES.values()):
        if port not in netlist.ports:
            raise WiringError(f"the extracted cell has no port {port}")
    order = sorted(elements.values())
    if order != list(range(len(order))):
        raise WiringError(f"the schematic's elements are {order}, not 0 to {len(order) - 1}")
    sites = {(element, side): element_switches(netlist, instance, side)
             for instance, element in elements.items() for side in "pn"}

    # reference buses, with one plate of every element on each reference, all drawing the same current
    # A plate's current splits between its NMOS and PMOS by their on-resistance, so each element adds the
    # largest drop that any of its switch terminals on the reference can cause, which bounds every code.
    bus = {}
    for reference in REFERENCES:
        terminals = {key: [outer for _, _, outer in switches[reference]] for key, (_, _, switches) in sites.items()}
        transfer = transfer_resistances(netlist, reference, reference,
                                        sorted({node for group in terminals.values() for node in group}))
        for (element, side), group in terminals.items():
            drops = []
            for node in group:
                drop = 0.0
                for other in order:
                    reachable = group if other == element else terminals[other, "p"] + terminals[other, "n"]
                    drop += max(transfer[node, far] for far in reachable)
                drops.append(drop)
            bus[(element, side), reference] = max(drops)

    # plate side from each switch terminal to the capacitor's bottom node
    rows = {}
    for key, (plate, bottom, switches) in sites.items():
        inner = [node for found in switches.values() for _, node, _ in found]
        transfer = transfer_resistances(netlist, plate, bottom, inner)
        series = {reference: bus[key, reference] + max(transfer[node, node] for _, node, _ in switches[reference])
                  for reference in REFERENCES}
        rows[key] = Row(wiring_capacitance(netlist, plate) * 1e15, series["vrefp"], series["vrefn"])
    buses = {net: wiring_capacitance(netlist, net) * 1e15 for net in BUSES.values()}
    return Wiring({element: instance for instance, element in elements.items()}, rows, buses)



def table_text(wiring, command, netlist, cell=CELL):
    lines = [f"# Generated by `{command}` from {netlist}; edit tamdac/wiring.py, not this file.",
             f"# {cell} as Magic extracts it with R and C (signoff extract), one row for each element and side.",
             "# plate_ff: wiring capacitors with one end on the bottom plate, couplings whole, the cap_cmim left out",
             "# vrefp_ohm, vrefn_ohm: wiring in series with the switch to that reference, bus and plate side",
             "# bus: wiring capacitors with one end on the top-plate bus, the cap_cmim devices left out",
             HEADER]
    for element, side in ordered(wiring.rows):
        row = wiring.rows[element, side]
        lines.append(f"{element} {wiring.instances[element]} {side} {row.plate_ff:.3f} {row.vrefp_ohm:.1f} "
                     f"{row.vrefn_ohm:.1f}")
    lines += [f"bus {net} {value:.3f}" for net, value in wiring.buses.items()]
    return "\n".join(lines) + "\n"


def read_table(path, elements=32):
    """The committed table of the drawn array, every element and both sides required."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read the wiring table {path}: {error.strerror}") from None
    body = [(number, line) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    if not body or body[0][1].split() != HEADER.split():
        raise WiringError(f"{path}: no header line '{HEADER}'")

    instances, rows, buses = {}, {}, {}
    for number, line in body[1:]:
        words = line.split()
        try:
            if words[0] == "bus" and len(words) == 3 and words[1] in BUSES.values():
                key, values, target = words[1], [float(words[2])], buses
            elif len(words) == 6 and re.fullmatch(r"\d+", words[0]) and words[2] in ("p", "n"):
                key, values, target = (int(words[0]), words[2]), [float(word) for word in words[3:]], rows
            else:
                raise ValueError
        except ValueError:
            raise WiringError(f"{path}: line {number} is garbled: {line!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise WiringError(f"{path}: line {number} has a value that is not finite and positive")
        if key in target:
            raise WiringError(f"{path}: line {number} repeats {' '.join(map(str, words[:3]))}")
        if target is rows:
            if instances.setdefault(key[0], words[1]) != words[1]:
                raise WiringError(f"{path}: line {number} gives element {key[0]} a second instance {words[1]}")
            target[key] = Row(*values)
        else:
            target[key] = values[0]

    expected = {(element, side) for element in range(elements) for side in "pn"}
    missing, extra = ordered(expected - set(rows)), ordered(set(rows) - expected)
    if missing:
        raise WiringError(f"{path}: no row for element {missing[0][0]} side {missing[0][1]}")
    if extra:
        raise WiringError(f"{path}: element {extra[0][0]} is not one of the {elements} elements")
    absent = sorted(set(BUSES.values()) - set(buses))
    if absent:
        raise WiringError(f"{path}: no line 'bus {absent[0]}'")
    return Wiring(instances, rows, buses)


def differences(new, old):
    """Figures of two tables that differ by more than the tolerance, as readable lines."""
    found = []
    for key in ordered(set(new.rows) | set(old.rows)):
        if key not in new.rows or key not in old.rows:
            found.append(f"element {key[0]} side {key[1]} is in only one table")
            continue
        for name, tolerance in (("plate_ff", TOLERANCE_FF), ("vrefp_ohm", TOLERANCE_OHM),
                                ("vrefn_ohm", TOLERANCE_OHM)):
            one, two = getattr(new.rows[key], name), getattr(old.rows[key], name)
            if abs(one - two) > tolerance:
                found.append(f"element {key[0]} side {key[1]}: {name} {one:g} against {two:g}")
        if new.instances[key[0]] != old.instances[key[0]]:
            found.append(f"element {key[0]}: instance {new.instances[key[0]]} against {old.instances[key[0]]}")
    for net in BUSES.values():
        if abs(new.buses[net] - old.buses[net]) > TOLERANCE_FF:
            found.append(f"bus {net}: {new.buses[net]:g} against {old.buses[net]:g} fF")
    return found


def worst_plate(wiring):
    """Largest bottom-plate wiring: (fF, element, side)."""
    return max((row.plate_ff, element, side) for (element, side), row in wiring.rows.items())


def worst_series(wiring):
    """Largest wiring in series with a switch: (ohm, element, side, reference)."""
    return max((getattr(row, f"{reference}_ohm"), element, side, reference)
               for (element, side), row in wiring.rows.items() for reference in REFERENCES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.wiring",
                                     description="Write the wiring table of a drawn array from its flat extraction.")
    parser.add_argument("netlist", help="flat netlist that signoff extract writes, e.g. build/extracted/dac32.spice")
    parser.add_argument("--cell", default=CELL, help="array cell (default %(default)s)")
    parser.add_argument("--schematic", nargs="+", help="array and unit schematics (default cells/CELL.spice and "
                                                       f"{UNIT})")
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--command", help="command named on the table's first line")
    arguments = parser.parse_args(argv)
    schematic = arguments.schematic or [f"cells/{arguments.cell}.spice", UNIT]
    command = arguments.command or " ".join(["python -m tamdac.wiring"] + (sys.argv[1:] if argv is None else argv))
    out = Path(arguments.out)
    try:
        elements = unit_elements(schematic, arguments.cell)
        print(f"wiring: reading {arguments.netlist}")
        wiring = measure(read_netlist(arguments.netlist, arguments.cell), elements)
    except (WeightError, WiringError) as error:
        print(f"tamdac.wiring: {error}", file=sys.stderr)
        out.unlink(missing_ok=True)
        return 2

    # write through a temporary file so that no partial table is left behind
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".new")
    temporary.write_text(table_text(wiring, command, arguments.netlist, arguments.cell))
    temporary.replace(out)
    plate, element, side = worst_plate(wiring)
    ohm, series_element, series_side, reference = worst_series(wiring)
    print(f"wiring: {len(wiring.instances)} elements, bottom plate at most {plate:.3f} fF (element {element} side "
          f"{side}), series wiring at most {ohm:.1f} ohm (element {series_element} side {series_side} to "
          f"{reference}), topp {wiring.buses['topp']:.3f} fF, topn {wiring.buses['topn']:.3f} fF")
    print(f"wiring: written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
