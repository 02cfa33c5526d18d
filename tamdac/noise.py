# Noise bench post script

import argparse
import math
import sys
from pathlib import Path

from tamdac.bench import BenchError, environment, logged_figures, predicted_figure

PHASES = ("phase1", "phase2")
RAW = tuple(f"{kind}_{phase}" for kind in ("gain", "total", "band") for phase in PHASES) + ("share", "fullscale_v")


def referred(log):
    """Each phase's sampled and in-band variance at the input, and the run's share and full scale."""
    figures = logged_figures(log, RAW)
    for name, value in figures.items():
        if name.startswith(("gain", "share", "fullscale")) and value <= 0:
            raise BenchError(f"{log}: {name} = {value} is not positive")
        if value < 0:
            raise BenchError(f"{log}: {name} = {value} is negative")

    # square the rms totals and refer them through each copy's own gain
    sampled = {phase: (figures[f"total_{phase}"] / figures[f"gain_{phase}"]) ** 2 for phase in PHASES}
    band = {phase: (figures[f"band_{phase}"] / figures[f"gain_{phase}"]) ** 2 for phase in PHASES}
    if sum(sampled.values()) == 0:
        raise BenchError(f"{log}: both phases read no noise")
    return sampled, band, figures["share"], figures["fullscale_v"]


def dbfs(power, fullscale):
    return 10 * math.log10(power / (fullscale ** 2 / 2))


def figures(sampled, band, share, fullscale):
    """noise_v2, noise_dbfs, band_dbfs and the phase whose band integral is the larger."""
    noise_v2 = sum(sampled.values()) * share
    larger = max(PHASES, key=lambda phase: band[phase])
    if band[larger] == 0:
        raise BenchError("both phases read no noise in the band")
    return noise_v2, dbfs(noise_v2, fullscale), dbfs(band[larger], fullscale), larger


def error_pct(measured, predicted):
    return abs(measured - predicted) / measured * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tamdac.noise",
                                     description="noise figures of one signoff run of the noise bench")
    parser.add_argument("sizing", help="the sizing tool's JSON, for example build/sizing/dac32.json")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        sampled, band, share, fullscale = referred(folder / "run.log")
        noise_v2, noise_dbfs, band_dbfs, larger = figures(sampled, band, share, fullscale)
        predicted = predicted_figure(arguments.sizing, corner, "noise_v2")
        if predicted <= 0:
            raise BenchError(f"{arguments.sizing}: noise_v2 of {corner} is {predicted}, not positive")
    except BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"noise: {corner}, sampled {sampled['phase1']:.4g} V2 in phase 1 and {sampled['phase2']:.4g} V2 in "
          f"phase 2 at the input, in band {band[larger]:.4g} V2 in {larger.replace('phase', 'phase ')}")
    print(f"noise: measured {noise_v2:.4g} V2 in band, predicted {predicted:.4g} V2")
    print(f"noise_v2 = {noise_v2:.6g}")
    print(f"noise_dbfs = {noise_dbfs:.6g}")
    print(f"band_dbfs = {band_dbfs:.6g}")
    print(f"noise_error_pct = {error_pct(noise_v2, predicted):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
