#!/usr/bin/env python3
"""Branch balance of the generator core alone, before and after a 5-bit trim search."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc import modelfit, spice  # noqa: E402
from oroagc.testbench import HELD_OPTIONS, HOLD_S, SOLVER_OPTIONS, held_samples, held_transient, pwl  # noqa: E402

BITS = 5
MID_CODE = 1 << (BITS - 1)
RECORD = "currents.txt"

# The sweep runs through the Gray code backwards, so it starts at mid code and
# each step moves one trim unit.
SEQUENCE = [index ^ (index >> 1) for index in reversed(range(1 << BITS))]


def staircases():
    """Unit PWL points of each GTRIM bit through the sequence, and the sample times."""
    points = []
    for bit in range(BITS):
        levels = [code >> bit & 1 for code in SEQUENCE]
        bit_points, samples = modelfit.staircase(levels, HOLD_S)
        points.append(bit_points)
    return points, samples


def deck(points):
    root = spice.project_root()
    lines = ["* expcore trim sweep", *spice.header_lines(),
             f".include {root / 'circuits/bias.sp'}",
             "vavdd avdd 0 {vdd}",
             "ibias avdd ibias 5u",
             "ribias avdd ibias 20meg",
             "xbias avdd 0 ibias vbn vbnc vbp vbpc bias",
             "vzero zero_src 0 0.45",
             "rzero zero_src zero 10k"]

    # Scale each unit staircase to the logic supply
    for bit in range(BITS):
        lines += [f"vu{bit} unit{bit} 0 {pwl(points[bit])}",
                  f"eg{bit} gtrim{bit} 0 unit{bit} 0 {{dvdd}}"]

    lines += ["xdut avdd 0 zero zero gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 da db vbt vbn vbnc vbp vbpc expcore",
              "vsa da fa 0",
              "vsb db fb 0",
              "xfa fa fa 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6",
              "xfb fb fb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6",
              SOLVER_OPTIONS, HELD_OPTIONS, ".control", "set num_threads=1",
              "save i(vsa) i(vsb)", held_transient(points[0]),
              f"wrdata {RECORD} i(vsa) i(vsb)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(path, samples):
    """DA and DB currents at the end of each hold, indexed by code."""
    sampled = held_samples(path, samples)
    currents = [np.empty(1 << BITS) for _ in sampled]
    for current, values in zip(currents, sampled):
        current[SEQUENCE] = values
    return currents


def imbalance_pct(ia, ib):
    return 200 * (ia - ib) / (ia + ib)


def search(ia, ib):
    """The SAR's search on the currents of every code: the steps it visits and the code it leaves.

    From the MSB each bit is set and stays set while DA carries less than DB.
    """
    ia, ib = np.asarray(ia, dtype=float), np.asarray(ib, dtype=float)
    if ia.shape != (1 << BITS,) or ib.shape != ia.shape:
        raise ValueError(f"the search needs one current pair for each of the {1 << BITS} codes")
    if not (np.all(np.isfinite(ia)) and np.all(np.isfinite(ib)) and np.all(ia + ib > 0)):
        raise ValueError("the branch currents must be finite with a positive sum")
    steps = [("mid", MID_CODE)]
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        steps.append((f"bit{bit}", trial))
        if ia[trial] < ib[trial]:
            code = trial
    steps.append(("final", code))
    return code, steps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    points, samples = staircases()
    spice.run(deck(points), "trim", folder)
    ia, ib = read_currents(folder / RECORD, samples)
    code, steps = search(ia, ib)

    # Print the search as the SAR makes it
    for tag, visited in steps:
        print(f"{tag} {visited:05b} {ia[visited]:.6e} {ib[visited]:.6e} {imbalance_pct(ia[visited], ib[visited]):.6f}")
    print(f"code {code}")

    print(f"imbalance_untrimmed_pct = {imbalance_pct(ia[MID_CODE], ib[MID_CODE]):.4f}")
    print(f"imbalance_pct = {imbalance_pct(ia[code], ib[code]):.4f}")
    print(f"gtrim_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
