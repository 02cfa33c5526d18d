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

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except EncoderError as error:
        print(f"tamdac {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
