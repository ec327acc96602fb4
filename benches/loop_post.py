#!/usr/bin/env python3
"""Margins of the converter loop from the loop-gain curves that its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc.loopgain import LoopCurveError, margins, read_curve  # noqa: E402


def main(names):
    if not names:
        raise LoopCurveError("no curve named")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    phase, gain = [], []
    for name in names:
        end = Path(name).stem.removeprefix("loop_")
        frequency, loop_gain, backoff = read_curve(folder / name)
        result = margins(frequency, loop_gain)
        bound = "" if result.crossover_found else " (phase short of -180 deg, a lower bound)"
        if backoff > 0:
            print(f"{end}: the converter is at its current limit at this end, so the loop is measured "
                  f"{backoff * 1e3:.0f} mV lower, where it regulates", flush=True)
        print(f"{end}: {result.dc_gain_db:.1f} dB at the lowest frequency, unity at "
              f"{result.first_unity_hz / 1e3:.1f} kHz and last at {result.last_unity_hz / 1e3:.1f} kHz, "
              f"gain margin {result.gain_margin_db:.2f} dB at {result.crossover_hz / 1e6:.2f} MHz{bound}",
              flush=True)
        print(f"pm_{end}_deg = {result.phase_margin_deg:.2f}")
        print(f"gm_{end}_db = {result.gain_margin_db:.2f}")
        phase.append(result.phase_margin_deg)
        gain.append(result.gain_margin_db)
    print(f"pm_deg = {min(phase):.2f}")
    print(f"gm_db = {min(gain):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LoopCurveError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
