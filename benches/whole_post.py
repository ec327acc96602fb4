#!/usr/bin/env python3
"""Gain step of the whole bench from its two tone windows."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc.tone import ToneError, amplitude, read_columns  # noqa: E402

FREQUENCY = 10e3
INPUT_PEAK = 1e-3
BOTTOM = (14e-6, 39e-6)
TOP = (48e-6, 73e-6)


def main():
    data = read_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / "whole.dat", 2)
    time, output = data[:, 0], data[:, 1]
    bottom = amplitude(time, output, FREQUENCY, *BOTTOM)
    top = amplitude(time, output, FREQUENCY, *TOP)
    print(f"gain_bottom_db = {20 * math.log10(bottom / INPUT_PEAK):.3f}")
    print(f"gain_top_db = {20 * math.log10(top / INPUT_PEAK):.3f}")
    print(f"gain_span_db = {20 * math.log10(top / bottom):.3f}")


if __name__ == "__main__":
    try:
        main()
    except ToneError as error:
        print(f"whole: {error}", file=sys.stderr)
        sys.exit(1)
