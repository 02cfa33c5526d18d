# Coupling lumped on one node a net

import argparse
import hashlib
import sys
from pathlib import Path

from tamdac.weights import WeightError, spice_number

CELL = "dac32"


class LumpingError(Exception):
    pass


def net_of(node):
    """The net of an extracted piece: Magic names each piece NET__suffix and keeps one node named NET."""
    return node.split("__", 1)[0]


def statements(text, path):
    """Statements of a SPICE file as (first line number, raw lines), continuation lines joined to theirs."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not found:
                raise LumpingError(f"{path}:{number}: continuation line with nothing to continue")
            found[-1][1].append(raw)
        else:
            found.append((number, [raw]))
    return found


def words_of(lines):
    return " ".join([lines[0]] + [line[1:] for line in lines[1:]]).split()


def lump(text, path="netlist", cell=CELL):
    """The netlist with every coupling capacitor of the cell moved onto the nodes named as its two nets.

    Devices, resistors and every other line stay as they are, in their order. The capacitors between each pair
    of nets are summed into one capacitor between the nets' own nodes, written where the first of them stood.
    A capacitor within one net is not coupling and stays as it is.
    """
    if not text.strip():
        raise LumpingError(f"{path}: the netlist is empty")

    output, pairs, order, inside, seen, nodes = [], {}, [], False, False, set()
    for number, lines in statements(text, path):
        where = f"{path}:{number}"
        words = words_of(lines)
        keyword = words[0].lower() if words else ""

        # open and close the cell
        if keyword == ".subckt":
            if inside or len(words) < 2:
                raise LumpingError(f"{where}: garbled line {lines[0]!r}")
            inside = words[1].lower() == cell
            if inside:
                if seen:
                    raise LumpingError(f"{where}: subcircuit {cell} is defined twice")
                seen = True
                nodes.update(word for word in words[2:] if "=" not in word)
        elif keyword.startswith(".ends"):
            inside = False

        # sum the cell's coupling capacitors by pair of nets
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise LumpingError(f"{where}: garbled capacitor {' '.join(words)!r}")
            try:
                farad = spice_number(words[3], where)
            except WeightError as error:
                raise LumpingError(str(error)) from None
            if farad <= 0:
                raise LumpingError(f"{where}: {words[0]} is {words[3]}, not positive")
            nets = (net_of(words[1]), net_of(words[2]))
            nodes.update(words[1:3])
            if nets[0] == nets[1]:
                output.extend(lines)
                continue
            pair = tuple(sorted(nets))
            if pair not in pairs:
                pairs[pair] = 0.0
                order.append(pair)
                output.append(("pair", pair))
            pairs[pair] += farad
            continue

        # keep every other line
        elif inside and keyword.startswith("r"):
            nodes.update(words[1:3])
        elif inside and keyword.startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            nodes.update(terminals[:-1])
        output.extend(lines)

    if not seen:
        raise LumpingError(f"{path}: no subcircuit {cell}")
    if inside:
        raise LumpingError(f"{path}: subcircuit {cell} has no .ends")
    for pair in order:
        for net in pair:
            if net not in nodes:
                raise LumpingError(f"{path}: net {net} is coupled but has no node named {net} to lump on")
    return render(output, pairs)


def render(output, pairs):
    lines, count = [], 0
    for line in output:
        if isinstance(line, tuple):
            first, second = line[1]
            lines.append(f"Cl{count} {first} {second} {pairs[line[1]]:.9g}")
            count += 1
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise LumpingError(f"{path}: cannot read the layout ({error.strerror or error})") from None


def derive(extracted, layout, cell=CELL):
    """Lumped netlist of a fresh extraction, headed by the layout it came from."""
    extracted, layout = Path(extracted), Path(layout)
    try:
        text = extracted.read_text()
        extracted_time = extracted.stat().st_mtime
    except OSError as error:
        raise LumpingError(f"{extracted}: cannot read the extraction ({error.strerror or error})") from None
    sha = digest(layout)
    if extracted_time < layout.stat().st_mtime:
        raise LumpingError(f"{extracted} is older than {layout}; extract the layout again (signoff extract)")
    header = (f"* {cell}, extracted by Magic through signoff extract, each net's coupling lumped on its own node "
              f"by tamdac.lumping\n* layout {layout} sha256 {sha}\n")
    return header + lump(text, str(extracted), cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.lumping",
                                     description="Lump the coupling capacitors of an extracted cell on one node a net.")
    parser.add_argument("extracted", help="netlist that signoff extract wrote")
    parser.add_argument("--layout", required=True, help="GDS that was extracted")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        text = derive(args.extracted, args.layout, args.cell)
    except LumpingError as error:
        print(f"lumping: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    capacitors = sum(1 for line in text.splitlines() if line.startswith("Cl"))
    print(f"lumping: {args.cell}: {capacitors} net pairs, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
