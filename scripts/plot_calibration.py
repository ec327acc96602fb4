#!/usr/bin/env python3
"""Plot the calibration after reset: RST_N, DONE and both trim words."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_common import CurveError, finish, page, read_wrdata  # noqa: E402

# order of the vectors in calibrate_wave.txt, each word from its top bit
VECTORS = ["rst_n", "done", "dvdd"] + [f"gtrim{bit}" for bit in range(4, -1, -1)] + \
          [f"otrim{bit}" for bit in range(4, -1, -1)]


def read_wave(path):
    time, values = read_wrdata(path, len(VECTORS))
    return time, dict(zip(VECTORS, values))


def code(wave, word):
    """The word as a code at every time point, each bit against half the logic supply."""
    half = wave["dvdd"] / 2
    total = np.zeros_like(half, dtype=int)
    for bit in range(5):
        total += (wave[f"{word}{bit}"] > half).astype(int) << bit
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="calibrate_wave.txt written by benches/calibrate.sp")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", action="append", required=True, help="view and command, printed under the plot")
    args = parser.parse_args()

    print(f"reading {args.wave}")
    time, wave = read_wave(args.wave)
    microseconds = time * 1e6
    gtrim, otrim = code(wave, "gtrim"), code(wave, "otrim")
    print(f"final words: GTRIM {gtrim[-1]}, OTRIM {otrim[-1]}")

    figure, (logic, gain_word, offset_word) = page(3, 1, sharex=True, gridspec_kw={"height_ratios": [1, 1.2, 1.2]})
    logic.plot(microseconds, wave["rst_n"], label="RST_N")
    logic.plot(microseconds, wave["done"], label="DONE")
    logic.set_ylabel("V")
    logic.legend(loc="center left", fontsize=9)
    for axes, word, name in ((gain_word, gtrim, "GTRIM"), (offset_word, otrim, "OTRIM")):
        axes.step(microseconds, word, where="post")
        axes.set_ylabel(f"{name} code")
        axes.set_ylim(-1, 32)
        axes.set_yticks([0, 8, 16, 24, 31])
        axes.annotate(f"{word[-1]}", (microseconds[-1], word[-1]), textcoords="offset points",
                      xytext=(-12, 6), fontsize=9)
    for axes in (logic, gain_word, offset_word):
        axes.grid(True, alpha=0.3)
    offset_word.set_xlabel("time (us)")
    logic.set_title("oroagc from reset at tt, nominal die, control at VCREF", fontsize=10)
    finish(figure, args.label, args.output)


if __name__ == "__main__":
    try:
        main()
    except CurveError as error:
        print(f"plot_calibration: {error}", file=sys.stderr)
        sys.exit(1)
