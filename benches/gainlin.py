#!/usr/bin/env python3
"""Gain against control after calibration, 1 kHz."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc import dblin, spice  # noqa: E402
from oroagc.testbench import (CORE_INSTANCE, HELD_OPTIONS, SPAN_V, calibration_deck, check_ac,  # noqa: E402
                              code_of, device_probe, gain_staircase, held_gain, held_supplies, held_transient,
                              word_sources)

POINTS = 31
CORE = "xdut.xgen.xcore"
ENDS = (("bottom", -SPAN_V), ("top", SPAN_V))


def sweep_deck(gtrim, otrim, control_points, input_points):
    """oroagc_core with the found words: the 1 kHz gain and headroom at both ends, then the held sweep."""
    m5 = device_probe("expdiv", "xdut.xgen.xdiv", "vgen", "vg5", "avss")
    lines = ["* gainlin sweep", *spice.header_lines(),
             f".include {spice.project_root() / 'circuits/expgen.sp'}",
             f".include {spice.project_root() / 'circuits/oroagc_core.sp'}",
             *held_supplies(control_points, input_points), *word_sources(gtrim, otrim), *CORE_INSTANCE,
             HELD_OPTIONS, ".options keepopinfo", ".control", "set num_threads=1"]

    # Gain at 1 kHz and headroom from the AC analysis's own operating point
    for tag, offset in ENDS:
        lines += [f"alter vctl dc = {offset:.6f}",
                  "ac lin 1 1k 1k",
                  "let gdb = db(mag(v(voutp) - v(voutn)))",
                  "set gdb = \"$&gdb\"",
                  f"let vgs5 = {m5}[vgs]",
                  f"let vth5 = {m5}[vth]",
                  f"let vds5 = {m5}[vds]",
                  "let ratio = vds5 / (vgs5 - vth5)",
                  "set ratio = \"$&ratio\"",
                  "setplot previous",
                  "let head = v(avdd) - v(xdut.xgen.xdiv.vg5)",
                  f"let m3 = min(v({CORE}.xa) - v({CORE}.ya), v({CORE}.xb) - v({CORE}.yb))",
                  f"let m4 = min(v({CORE}.s4a) - v({CORE}.xa), v({CORE}.s4b) - v({CORE}.xb))",
                  f"let sink = min(v({CORE}.ya), v({CORE}.yb))",
                  f"echo {tag} $gdb $&head $ratio $&m3 $&m4 $&sink $&v(xdut.vgen)",
                  "setplot const", "destroy all"]

    # Gain at every control level from the held sweep
    lines += ["save v(voutp) v(voutn)", held_transient(control_points),
              "wrdata held.txt v(voutp) v(voutn)", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/gainlin"))
    figures, _ = spice.run(calibration_deck("gainlin calibration", stop_us=19.0), "calibration", folder)
    gtrim, otrim = code_of(figures, "gtrim"), code_of(figures, "otrim")
    print(f"calibration words: GTRIM {gtrim:05b}, OTRIM {otrim:05b}")

    offsets = np.linspace(-SPAN_V, SPAN_V, POINTS)
    control_points, input_points, samples = gain_staircase(offsets)
    _, log = spice.run(sweep_deck(gtrim, otrim, control_points, input_points), "sweep", folder)
    ends = {line.split()[0]: [float(value) for value in line.split()[1:]]
            for line in log.splitlines() if line.split()[:1] in (["bottom"], ["top"])}
    if set(ends) != {"bottom", "top"} or any(len(values) != 7 for values in ends.values()):
        raise spice.SimulationError("the sweep did not print both ends of the span")
    gain = held_gain(folder / "held.txt", samples)
    check_ac(ends["bottom"][0], gain[0], "gainlin", "bottom")
    check_ac(ends["top"][0], gain[-1], "gainlin", "top")
    print(f"1 kHz gain at the ends: {ends['bottom'][0]:.3f} and {ends['top'][0]:.3f} dB, "
          "the held sweep's within the check", flush=True)
    sweep = folder / "sweep.txt"
    sweep.write_text("# control offset (V), gain (dB)\n" + "".join(f"{x:.6f} {g:.6f}\n" for x, g in zip(offsets, gain)))
    result = dblin.measure(*dblin.read_sweep(sweep), span=(-SPAN_V, SPAN_V))

    print(f"range_db = {result.range_db:.3f}")
    print(f"max_gain_db = {result.max_gain_db:.3f}")
    print(f"lin_err_db = {result.lin_err_db:.3f}")
    print(f"range_1db_db = {result.range_1db_db:.3f}")
    print(f"slope_db_per_v = {result.slope_db_per_v:.2f}")
    print(f"gtrim_code = {gtrim}")
    print(f"otrim_code = {otrim}")
    print(f"vg5_headroom_v = {ends['bottom'][1]:.4f}")
    print(f"vds5_over_vov5 = {ends['top'][2]:.4f}")
    print(f"vgen_bottom_mv = {ends['bottom'][6] * 1e3:.4f}")
    print(f"m3_vsd_min_v = {min(ends['bottom'][3], ends['top'][3]):.4f}")
    print(f"m4_vsd_min_v = {min(ends['bottom'][4], ends['top'][4]):.4f}")
    print(f"sink_vds_min_v = {min(ends['bottom'][5], ends['top'][5]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, dblin.SweepError) as error:
        print(f"gainlin: {error}", file=sys.stderr)
        sys.exit(1)
