# Tamdac command line

import argparse
import sys

from tamdac.encoder import ELEMENT_COUNTS, GENERATORS, EncoderError, TreeEncoder


def read_codes(stream, name):
    """Codes separated by white space; '#' starts a comment."""
    codes = []
    for number, line in enumerate(stream, 1):
        for word in line.split("#", 1)[0].split():
            try:
                codes.append(int(word, 10))
            except ValueError:
                raise EncoderError(f"{name}, line {number}: {word!r} is not an integer code") from None
    return codes


def encode(arguments):
    encoder = TreeEncoder(arguments.elements, arguments.generator)
    if arguments.codes == "-":
        codes = read_codes(sys.stdin, "standard input")
    else:
        try:
            with open(arguments.codes) as stream:
                codes = read_codes(stream, arguments.codes)
        except OSError as error:
            raise EncoderError(f"cannot read {arguments.codes}: {error.strerror}") from None
    if not codes:
        raise EncoderError("no codes to encode")

    # encode everything before writing, so a bad code leaves no partial output
    lines, _ = encoder.encode(codes)
    text = "\n".join("".join("1" if bit else "0" for bit in row) for row in lines)
    sys.stdout.write(text + "\n")


def characterise(arguments):
    from tamdac import characterise
    return characterise.main(arguments)


def size(arguments):
    from tamdac import sizing
    return sizing.main(arguments)


def compile_array(arguments):
    from tamdac.layout import compile
    return compile.run_safely(arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tamdac", description="Feedback DAC compiler for a 33-level delta-sigma modulator")
    commands = parser.add_subparsers(dest="command", required=True)

    encoder = commands.add_parser(
        "encode", help="write the element selection lines of each code",
        description="Write one line for each code with the selection lines d[0] to d[N-1], left to right. "
                    "The encoder starts from reset, as after the synchronous reset of the Verilog.")
    encoder.add_argument("codes", nargs="?", default="-", help="file of codes, or - for standard input (default)")
    encoder.add_argument("--elements", type=int, default=32, choices=ELEMENT_COUNTS, help="element lines (default 32)")
    encoder.add_argument("--generator", default="second", choices=list(GENERATORS),
                         help="sequence generator of every block (default second)")
    encoder.set_defaults(run=encode)

    sweeps = commands.add_parser(
        "characterise", help="sweep the kit's transmission gate and time the unit cell's driver at every corner",
        description="Run the ngspice sweeps that the sizing tool reads: the on-resistance of one transmission gate "
                    "against the plate voltage at several widths and gate drives, its overlap capacitance, the edge "
                    "finish of the local driver at several widths and the delay of the drawn driver, at every "
                    "corner of the specification.")
    sweeps.add_argument("--out", default="build/sizing/sweeps", help="folder of the tables (default %(default)s)")
    sweeps.add_argument("--spec", default="signoff/dac32.limits.toml", help="specification with the corners")
    sweeps.add_argument("--cell", default="cells/dac_unit.spice", help="unit cell schematic for the driver delay")
    sweeps.add_argument("--corner", action="append", help="sweep only this corner (repeatable)")
    sweeps.add_argument("--kit", default="ihp-sg13g2", help="kit under PDK_ROOT (default %(default)s)")
    sweeps.add_argument("--jobs", type=int, help="ngspice runs at once (default: every core)")
    sweeps.add_argument("--runs", default="build/sizing/runs", help="folder of the ngspice runs (default %(default)s)")
    sweeps.set_defaults(run=characterise)

    sizing = commands.add_parser(
        "size", help="size the unit capacitor and the switches, and predict settling and noise",
        description="Size the unit capacitor from the sampled noise and the switches from the settling time, "
                    "and write the sizes and the predictions of every corner as JSON.")
    sizing.add_argument("--elements", default="32", help="elements of the array: 8, 16 or 32 (default 32)")
    sizing.add_argument("--budget", help="sampled-noise budget in dBFS (default: a quarter of the noise row's power)")
    sizing.add_argument("--sweeps", default="build/sizing/sweeps", help="folder of the characterise tables")
    sizing.add_argument("--spec", default="signoff/dac32.limits.toml", help="specification with the corners")
    sizing.add_argument("--corner", action="append", help="print only this corner (repeatable)")
    sizing.add_argument("--kit", default="ihp-sg13g2", help="kit under PDK_ROOT (default %(default)s)")
    sizing.add_argument("--out", help="JSON file (default build/sizing/dacN.json)")
    sizing.set_defaults(run=size)

    compiler = commands.add_parser(
        "compile", help="write the layouts, netlist and placement report of one array",
        description="Read the array's placement and the sizing tool's output, and write one GDS file for each of "
                    "dac_unit, dac_dummy and the array, the array's SPICE netlist and a placement report.")
    from tamdac.layout.compile import add_arguments
    add_arguments(compiler)
    compiler.set_defaults(run=compile_array)

    words = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(words)
    arguments.command_line = " ".join(["tamdac"] + words)
    try:
        return arguments.run(arguments) or 0
    except EncoderError as error:
        print(f"tamdac {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
