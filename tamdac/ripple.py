# Ripple bench post script

import argparse
import math
import sys
from pathlib import Path

from tamdac.bench import BenchError, environment, logged_figures

CODES = (0, 32)


def readings(log):
    """The outputs of both arrays at each code and the full-scale peak, in V, from one bench log."""
    names = [f"{side}_{code}" for code in CODES for side in ("plus", "minus")] + ["fullscale_v"]
    figures = logged_figures(log, names)
    if figures["fullscale_v"] <= 0:
        raise BenchError(f"{log}: fullscale_v = {figures['fullscale_v']} is not positive")
    return figures


def code_errors(figures):
    """Half the difference between the two supplies at each code, in V."""
    return {code: abs(figures[f"plus_{code}"] - figures[f"minus_{code}"]) / 2 for code in CODES}


def worst_code(errors):
    """The code with the largest error; a bench that reads no difference at any code cannot see vdrv."""
    code = max(errors, key=errors.get)
    if errors[code] == 0:
        raise BenchError("both supplies read the same output at every code, so the bench does not see vdrv")
    return code


def dbfs(error, fullscale):
    return 20 * math.log10(error / fullscale)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.ripple",
                                     description="driver-supply ripple figure of one signoff run of the ripple bench")
    parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        figures = readings(folder / "run.log")
        errors = code_errors(figures)
        code = worst_code(errors)
    except BenchError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    print(f"ripple: worst at code {code}, {errors[code] * 1e3:.6g} mV of {figures['fullscale_v']:g} V full scale")
    print(f"ripple_dbfs = {dbfs(errors[code], figures['fullscale_v']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
