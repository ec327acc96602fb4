#!/usr/bin/env python3
"""Time from reset release until the gain has settled at both ends of the span."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc import spice  # noqa: E402
from oroagc.testbench import (HELD_OPTIONS, HOLD_S, SOLVER_OPTIONS, SPAN_V, calibration_deck, code_of,  # noqa: E402
                              core_sources)

# A tail current within 5.9% of its operating value holds the gain within 0.5 dB.
TOLERANCE = 0.059
# The record runs 60 us past reset release, about twice the slowest recovery
# of the three corners; a tail still outside the band then reads as 60 us.
STOP_US = 70.0
ENDS = (("bottom", -SPAN_V), ("top", SPAN_V))


class RecoveryError(RuntimeError):
    """The record cannot be read."""


def transient_deck(tag, offset):
    measures = ["let common = (v(voutp) + v(voutn)) / 2",
                f"wrdata recovery_{tag}.dat common"]
    return calibration_deck(f"recovery, control at the {tag} of the span", STOP_US,
                            control_offset=offset, saves=("v(voutp)", "v(voutn)"), measures=measures)


def operating_deck(gtrim, otrim, offset):
    """oroagc_core at its operating point with the frozen words and CAL low."""
    lines = ["* recovery, operating point", *spice.header_lines(),
             f".include {spice.project_root() / 'circuits/expgen.sp'}",
             f".include {spice.project_root() / 'circuits/oroagc_core.sp'}",
             *core_sources(gtrim, otrim),
             SOLVER_OPTIONS, HELD_OPTIONS, ".control", "set num_threads=1",
             "op", "let vref = v(vcref)", "set vrefs = \"$&vref\"",
             f"let vset = $vrefs + ({offset:.6f})",
             "alter vctl dc = $&vset",
             f"tran {HOLD_S / 4:g} {HOLD_S:g} 0 {HOLD_S / 2:g}",
             "let common = (v(voutp) + v(voutn)) / 2",
             "let final = common[length(common) - 1]",
             "echo common_v = $&final",
             ".endc", ".end", ""]
    return "\n".join(lines)


def read_record(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecoveryError(f"cannot read {path}: {error}") from None
    if data.shape[1] < 2 or data.shape[0] < 2:
        raise RecoveryError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    time, common = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(common))):
        raise RecoveryError(f"{path} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RecoveryError(f"the time in {path} does not rise monotonically")
    return time, common


def settling_time(time, value, final, release, tolerance=TOLERANCE):
    """Time after release from which value stays within tolerance of final.

    Returns the time and whether the record ends within the band. A record
    that ends outside it gives its own length after release, which is only a
    lower bound.
    """
    if final <= 0:
        raise RecoveryError(f"the operating value {final:.4g} is not positive")
    if not time[0] <= release < time[-1]:
        raise RecoveryError(f"the release at {release:.4g} s lies outside the record")
    error = np.abs(value / final - 1)
    outside = np.flatnonzero((error > tolerance) & (time >= release))
    if len(outside) == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1] - release, False

    # Interpolate the crossing into the band
    span = error[last] - error[last + 1]
    fraction = (error[last] - tolerance) / span if span > 0 else 0.0
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(crossing - release, 0.0), True


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/recovery"))
    results = {}
    for tag, offset in ENDS:
        figures, _ = spice.run(transient_deck(tag, offset), f"transient_{tag}", folder)
        gtrim, otrim = code_of(figures, "gtrim"), code_of(figures, "otrim")
        if "release_us" not in figures:
            raise RecoveryError(f"the {tag} transient did not print the reset release")
        release = figures["release_us"] * 1e-6
        print(f"{tag}: words GTRIM {gtrim:05b}, OTRIM {otrim:05b}", flush=True)

        # The final value is the operating point with the run's own words, not
        # the end of the record, so that a tail that stays off never counts as settled.
        # It is held for a second of transient, because the gmin stepping of
        # signoff's HSPICE mode can leave the gain core's pair on a false point.
        operating, log = spice.run(operating_deck(gtrim, otrim, offset), f"operating_{tag}", folder)
        if "transient op" in log.lower():
            raise RecoveryError(f"the {tag} operating point fell back to a transient one")
        if "common_v" not in operating:
            raise RecoveryError(f"the {tag} operating point did not print the output common mode")
        final = operating["common_v"]

        time, common = read_record(folder / f"recovery_{tag}.dat")
        settled_after, settled = settling_time(time, common, final, release)
        end_error = 100 * (common[-1] / final - 1)
        if not settled:
            print(f"{tag}: the tail is {end_error:.1f}% off its operating value at the end of the record, "
                  f"so the figure is the record's length after release", flush=True)
        results[tag] = settled_after * 1e6
        print(f"recovery_{tag}_us = {results[tag]:.3f}")
        print(f"final_common_{tag}_v = {final:.5f}")
        print(f"end_error_{tag}_pct = {end_error:.3f}")

    print(f"recovery_us = {max(results.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RecoveryError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        sys.exit(1)
