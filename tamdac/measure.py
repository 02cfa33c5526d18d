# Bench scripts

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tamdac.bench import BenchError, environment
from tamdac.loop import LoopError, compare
from tamdac.weights import WeightError, element_weights, measure_capacitance, read_capacitors

LOOP_FIGURES = ("inband_gain_db", "shaping_slope_db_dec", "first_order_gain_db", "first_order_slope_db_dec",
                "below_first_order_db", "u1_peak", "u2_peak")


def loop_bench(cell):
    """Weights of the sample's array from ngspice, then the loop with three encoders."""
    netlist = environment("SIGNOFF_NETLIST")
    header = environment("SIGNOFF_HEADER")
    folder = Path(environment("SIGNOFF_DIR"))
    print(f"loop: corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, seed {environment('SIGNOFF_SEED')}",
          flush=True)

    # measure the element weights, an extracted array read through its schematic's units
    schematic = [Path("cells") / f"{cell}.spice", Path("cells") / "dac_unit.spice"]
    capacitors = read_capacitors(netlist, cell, schematic=schematic)
    print(f"loop: {len(capacitors)} capacitors of {cell} in {netlist}", flush=True)
    capacitance = measure_capacitance(capacitors, header, folder / "weights")
    weights = element_weights(capacitors, capacitance)
    spread = np.std(weights) / np.mean(weights)
    print(f"loop: {weights.size} element weights, mean {np.mean(weights) * 1e15:.3f} fF, "
          f"spread {spread * 100:.4f} %", flush=True)
    np.savetxt(folder / "weights.txt", weights, header="element weights in farads, element 0 first")

    # run the loop
    figures, _ = compare(weights)
    for name in LOOP_FIGURES:
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.measure")
    benches = parser.add_subparsers(dest="bench", required=True)
    loop = benches.add_parser("loop", help="loop bench on the array in $SIGNOFF_NETLIST")
    loop.add_argument("--cell", default="dac32")
    arguments = parser.parse_args(argv)

    try:
        loop_bench(arguments.cell)
    except (BenchError, WeightError, LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
