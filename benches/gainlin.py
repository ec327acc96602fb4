#!/usr/bin/env python3
"""Gain against control after calibration, 1 kHz."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc import dblin, spice  # noqa: E402
from oroagc.testbench import SOLVER_OPTIONS, SPAN_V, calibration_deck, code_of, core_sources  # noqa: E402

POINTS = 31
CORE = "xdut.xgen.xcore"


def ac_deck(gtrim, otrim):
    offsets = np.linspace(-SPAN_V, SPAN_V, POINTS)
    lines = ["* gainlin AC sweep", *spice.header_lines(),
             f".include {spice.project_root() / 'circuits/expgen.sp'}",
             f".include {spice.project_root() / 'circuits/oroagc_core.sp'}",
             *core_sources(gtrim, otrim),
             SOLVER_OPTIONS, ".control", "set num_threads=1", "op", "let vref = v(vcref)", "set vrefs = \"$&vref\""]
    for offset in offsets:
        lines += [f"let vset = $vrefs + ({offset:.6f})",
                  "alter vctl dc = $&vset",
                  "ac lin 1 1k 1k",
                  "let gdb = db(mag(v(voutp) - v(voutn)))",
                  f"echo point {offset:.6f} $&gdb"]
    for tag, offset in (("bottom", -SPAN_V), ("top", SPAN_V)):
        lines += [f"let vset = $vrefs + ({offset:.6f})",
                  "alter vctl dc = $&vset",
                  "op",
                  "let vg5 = v(xdut.xgen.xdiv.vg5)",
                  "let vgs5 = @m.xdut.xgen.xdiv.xm5.msky130_fd_pr__nfet_01v8_lvt[vgs]",
                  "let vth5 = @m.xdut.xgen.xdiv.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]",
                  "let vds5 = @m.xdut.xgen.xdiv.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]",
                  "let head = v(avdd) - vg5",
                  "let ratio = vds5 / (vgs5 - vth5)",
                  f"let m3 = min(v({CORE}.xa) - v({CORE}.ya), v({CORE}.xb) - v({CORE}.yb))",
                  f"let m4 = min(v({CORE}.s4a) - v({CORE}.xa), v({CORE}.s4b) - v({CORE}.xb))",
                  f"let sink = min(v({CORE}.ya), v({CORE}.yb))",
                  f"echo {tag} $&head $&ratio $&m3 $&m4 $&sink $&v(xdut.vgen)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/gainlin"))
    figures, _ = spice.run(calibration_deck("gainlin calibration", stop_us=19.0), "calibration", folder)
    gtrim, otrim = code_of(figures, "gtrim"), code_of(figures, "otrim")
    print(f"calibration words: GTRIM {gtrim:05b}, OTRIM {otrim:05b}")

    _, log = spice.run(ac_deck(gtrim, otrim), "sweep", folder)
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    ends = {line.split()[0]: [float(value) for value in line.split()[1:]]
            for line in log.splitlines() if line.split()[:1] in (["bottom"], ["top"])}
    if len(rows) != POINTS or set(ends) != {"bottom", "top"}:
        raise spice.SimulationError(f"the sweep printed {len(rows)} of {POINTS} points")
    sweep = folder / "sweep.txt"
    sweep.write_text("# control offset (V), gain (dB)\n" + "".join(f"{x} {g}\n" for x, g in rows))
    result = dblin.measure(*dblin.read_sweep(sweep), span=(-SPAN_V, SPAN_V))

    print(f"range_db = {result.range_db:.3f}")
    print(f"max_gain_db = {result.max_gain_db:.3f}")
    print(f"lin_err_db = {result.lin_err_db:.3f}")
    print(f"range_1db_db = {result.range_1db_db:.3f}")
    print(f"slope_db_per_v = {result.slope_db_per_v:.2f}")
    print(f"gtrim_code = {gtrim}")
    print(f"otrim_code = {otrim}")
    print(f"vg5_headroom_v = {ends['bottom'][0]:.4f}")
    print(f"vds5_over_vov5 = {ends['top'][1]:.4f}")
    print(f"vgen_bottom_mv = {ends['bottom'][5] * 1e3:.4f}")
    print(f"m3_vsd_min_v = {min(ends['bottom'][2], ends['top'][2]):.4f}")
    print(f"m4_vsd_min_v = {min(ends['bottom'][3], ends['top'][3]):.4f}")
    print(f"sink_vds_min_v = {min(ends['bottom'][4], ends['top'][4]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, dblin.SweepError) as error:
        print(f"gainlin: {error}", file=sys.stderr)
        sys.exit(1)
