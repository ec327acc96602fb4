#!/usr/bin/env python3
"""Gains of the whole bench from its two tone windows."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc.tone import ToneError, amplitude, read_columns  # noqa: E402

# Tone and windows of benches/whole.sp
FREQUENCY = 20e3
INPUT_PEAK = 1e-3
BOTTOM_START = 60e-6
TOP_START = 116e-6
PERIODS = 1
# half of the lowest logic supply
DONE_HIGH = 0.85


def gains(path):
    """Gain in dB at the bottom and the top of the span."""
    data = read_columns(path, 4)
    time, output, done = data[:, 0], data[:, 1], data[:, 3]
    result = []
    for name, start in (("bottom", BOTTOM_START), ("top", TOP_START)):
        # Both windows must lie after DONE
        stop = start + PERIODS / FREQUENCY
        window = (time >= start) & (time <= stop)
        if not window.any() or done[window].min() < DONE_HIGH:
            raise ToneError(f"DONE is not high throughout the {name} window")
        peak = amplitude(time, output, FREQUENCY, start, PERIODS)
        if peak <= 0:
            raise ToneError(f"the {name} window holds no tone")
        result.append(20 * math.log10(peak / INPUT_PEAK))
    return tuple(result)


def main():
    bottom, top = gains(Path(os.environ.get("SIGNOFF_DIR", ".")) / "whole.dat")
    print(f"gain_bottom_db = {bottom:.3f}")
    print(f"gain_top_db = {top:.3f}")
    print(f"gain_span_db = {top - bottom:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ToneError as error:
        print(f"whole: {error}", file=sys.stderr)
        sys.exit(1)
