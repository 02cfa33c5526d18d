# Settle bench post script

import argparse
import sys
from pathlib import Path

from tamdac.bench import BenchError, environment, logged_figures, predicted_figure


def measured_settle(log):
    """The single settle_ns figure of a bench log, in ns."""
    value = logged_figures(log, ["settle_ns"])["settle_ns"]
    if value <= 0:
        raise BenchError(f"{log}: settle_ns = {value} is not positive")
    return value


def predicted_settle(sizing, corner):
    """The sizing tool's settle_ns prediction for one corner, in ns."""
    value = predicted_figure(sizing, corner, "settle_ns")
    if value <= 0:
        raise BenchError(f"{sizing}: settle_ns of {corner} is {value}, not positive")
    return value


def error_pct(measured, predicted):
    return abs(measured - predicted) / measured * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.settle",
                                     description="settling prediction error of one signoff run of the settle bench")
    parser.add_argument("sizing", help="the sizing tool's JSON, for example build/sizing/dac32.json")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        measured = measured_settle(folder / "run.log")
        predicted = predicted_settle(arguments.sizing, corner)
    except BenchError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"settle: {corner}, measured {measured:.4g} ns, predicted {predicted:.4g} ns")
    print(f"settle_error_pct = {error_pct(measured, predicted):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
