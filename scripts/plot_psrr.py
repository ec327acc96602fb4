#!/usr/bin/env python3
"""Plot the PSRR against frequency of the worst mismatch seed and the nominal die."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import CurveError, finish, page, read_wrdata, value_at  # noqa: E402

REFERENCE_HZ = 1e3
# A mismatch-free die leaks only rounding error to its differential output.
SOLVER_FLOOR_DB = 200.0


def read_curve(path):
    frequency, (psrr,) = read_wrdata(path, 1)
    return frequency, psrr


def worst(curves):
    """The name of the curve with the lowest PSRR at 1 kHz, and that PSRR."""
    if not curves:
        raise CurveError("no PSRR curves given")
    at_reference = {}
    for name, (frequency, psrr) in curves.items():
        value = value_at(frequency, psrr, REFERENCE_HZ, logarithmic=True)
        if np.isnan(value):
            raise CurveError(f"{name}: the PSRR at 1 kHz is not a number")
        at_reference[name] = value
    name = min(at_reference, key=at_reference.get)
    return name, at_reference[name]


def sample_name(path):
    # signoff names each seed's folder CORNER_sample_N
    return Path(path).parent.name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", nargs="+", help="psrr_curve.txt of each seed, written by benches/psrr.sp")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--nominal", help="psrr_curve.txt of the nominal die")
    parser.add_argument("--label", action="append", required=True, help="view and command, printed under the plot")
    args = parser.parse_args()

    curves = {}
    for path in args.samples:
        print(f"reading {path}")
        name = sample_name(path)
        if name in curves:
            raise CurveError(f"two curves are named {name}")
        curves[name] = read_curve(path)
    name, lowest = worst(curves)
    print(f"worst of {len(curves)} seeds: {name}, {lowest:.1f} dB at 1 kHz")

    figure, axes = page()
    frequency, psrr = curves[name]
    axes.semilogx(frequency, psrr, "o-", markersize=3,
                  label=f"worst of {len(curves)} mismatch seeds ({name.replace('_', ' ')}): {lowest:.1f} dB at 1 kHz")
    if args.nominal:
        print(f"reading {args.nominal}")
        frequency, psrr = read_curve(args.nominal)
        if np.all(np.isfinite(psrr)):
            nominal = value_at(frequency, psrr, REFERENCE_HZ, logarithmic=True)
            floor = " (a symmetric circuit, so this is the solver's floor)" if nominal > SOLVER_FLOOR_DB else ""
            axes.semilogx(frequency, psrr, "s--", markersize=3,
                          label=f"nominal die, no mismatch: {nominal:.0f} dB at 1 kHz{floor}")
        else:
            print("the nominal die's PSRR is not finite, so it is left out")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR from AVDD, differential (dB)")
    axes.set_title("oroagc_core at tt, top of the span, words at mid code", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="best", fontsize=9)
    finish(figure, args.label, args.output)


if __name__ == "__main__":
    try:
        main()
    except CurveError as error:
        print(f"plot_psrr: {error}", file=sys.stderr)
        sys.exit(1)
