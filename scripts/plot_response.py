#!/usr/bin/env python3
"""Plot the gain against frequency at both ends of the control span."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import CurveError, finish, page, read_wrdata, value_at  # noqa: E402

REFERENCE_HZ = 1e3


def bandwidth(frequency, gain_db):
    """The first frequency above 1 kHz at which the gain is 3 dB below its 1 kHz value."""
    edge = value_at(frequency, gain_db, REFERENCE_HZ, logarithmic=True) - 3.0
    start = int(np.searchsorted(frequency, REFERENCE_HZ))
    for index in range(max(start, 1), len(frequency)):
        if gain_db[index - 1] >= edge > gain_db[index]:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            share = (gain_db[index - 1] - edge) / (gain_db[index - 1] - gain_db[index])
            return 10 ** (low + share * (high - low))
    raise CurveError("the gain never falls 3 dB below its 1 kHz value")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="response_top.txt written by benches/response.sp")
    parser.add_argument("bottom", help="response_bottom.txt written by benches/response.sp")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", action="append", required=True, help="view and command, printed under the plot")
    args = parser.parse_args()

    figure, (gain_axes, phase_axes) = page(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for name, path, offset in (("top", args.top, "+0.15 V"), ("bottom", args.bottom, "-0.15 V")):
        print(f"reading {path}")
        frequency, (gain, phase) = read_wrdata(path, 2)
        edge = bandwidth(frequency, gain)
        gain_1k = value_at(frequency, gain, REFERENCE_HZ, logarithmic=True)
        print(f"{name}: {gain_1k:.2f} dB at 1 kHz, -3 dB at {edge / 1e3:.1f} kHz")
        line, = gain_axes.semilogx(frequency, gain, label=f"VCTL - VCREF = {offset}: {gain_1k:.1f} dB, "
                                   f"-3 dB at {edge / 1e3:.0f} kHz")
        gain_axes.plot(edge, gain_1k - 3.0, "o", color=line.get_color())
        phase_axes.semilogx(frequency, phase - phase[0], color=line.get_color())

    gain_axes.set_ylabel("differential gain (dB)")
    gain_axes.legend(loc="lower left", fontsize=9)
    gain_axes.grid(True, which="both", alpha=0.3)
    gain_axes.set_title("oroagc_core, words at mid code, CAL low, 2 pF loads", fontsize=10)
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.grid(True, which="both", alpha=0.3)
    finish(figure, args.label, args.output)


if __name__ == "__main__":
    try:
        main()
    except CurveError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        sys.exit(1)
