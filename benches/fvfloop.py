#!/usr/bin/env python3
"""Loop gain of the generator's local loops: the quad's followers, the level shifters and the return follower."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc import spice  # noqa: E402
from oroagc.testbench import SPAN_V, core_sources  # noqa: E402

CONTROLS = (-SPAN_V, 0.0, SPAN_V)
FET = re.compile(r"fet", re.IGNORECASE)

# Each loop is opened at the gates that close it: the follower's shunt M4,
# whose drain is X and gate Y, the shifter's feedback pair, whose drains are
# its middle node and mirror diode and whose gate is the output G, and the
# return follower's shunt, whose drain is RET and gate RD.
LOOPS = {"follower_a": ("expcore", "xcore", "ya", ("xa",)),
         "follower_b": ("expcore", "xcore", "yb", ("xb",)),
         "shifter_a": ("expcore", "xcore", "ga", ("gaf2m", "gal")),
         "shifter_b": ("expcore", "xcore", "gb", ("gbf2m", "gbl")),
         "return": ("expdiv", "xdiv", "rd", ("ret",))}
KINDS = ("follower", "shifter", "return")


class LoopError(RuntimeError):
    """The loop cannot be broken or read."""


def broken_netlist(text, loop):
    """The cells with LOOP opened at the gates that close it.

    Every transistor of the leaf with one of the loop's drains and its gate on
    the loop's node (the extracted layout splits devices into fingers) moves
    its gate to a node that a 1 TH inductor ties back at DC and a 1 F
    capacitor ties to the test source, so the loop is closed for the operating
    point and open for AC. The parasitic capacitance of the node stays on it.
    """
    cell, _, gate, drains = LOOPS[loop]
    lines, inside, broken = [], False, 0
    for line in text.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = True
        elif inside and head == ".ends":
            lines += [f"lbreak {gate} {gate}_break 1t",
                      f"cbreak {gate}_break inject 1",
                      "vinject inject 0 dc 0 ac 1"]
            inside = False
        elif inside and head.startswith("x") and len(fields) > 5 and FET.search(fields[5]):
            if fields[1].lower() in drains and fields[2].lower() == gate:
                fields[2] = f"{gate}_break"
                line = " ".join(fields)
                broken += 1
        lines.append(line)
    if broken == 0:
        raise LoopError(f"no transistor of {cell} has its gate on {gate.upper()} and a drain on {', '.join(drains)}")
    return "\n".join(lines) + "\n", broken


def deck(loop, netlist):
    root = spice.project_root()
    header = spice.signoff_file("SIGNOFF_HEADER")
    _, instance, gate, _ = LOOPS[loop]
    lines = [f"* {loop.replace('_', ' ')} loop gain", f".include {header}", f".include {netlist}",
             f".include {root / 'circuits/expgen.sp'}",
             f".include {root / 'circuits/oroagc_core.sp'}",
             *core_sources(16, 16, control_offset=0.0),
             ".control", "set num_threads=1"]
    for index, offset in enumerate(CONTROLS):
        lines += [f"alter vctl dc = {offset:.4f}",
                  "ac dec 40 1 1g",
                  f"let loop = -v(xdut.xgen.{instance}.{gate}) / v(xdut.xgen.{instance}.{gate}_break)",
                  "let gain_db = db(mag(loop))",
                  "let phase = 180 / pi * cph(loop)",
                  "let dc_gain_db = gain_db[0]",
                  "let dc_phase = phase[0]",
                  "meas ac unity when gain_db=0 fall=1",
                  "meas ac phase_unity find phase at=unity",
                  "let margin = 180 + phase_unity",
                  f"echo dc_gain_{index}_db = $&dc_gain_db",
                  f"echo dc_phase_{index}_deg = $&dc_phase",
                  f"echo unity_{index}_hz = $&unity",
                  f"echo margin_{index}_deg = $&margin",
                  "setplot const"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/fvfloop"))
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.signoff_file("SIGNOFF_NETLIST").read_text()

    margins = {kind: [] for kind in KINDS}
    for loop in LOOPS:
        name = loop.replace("_", " ")
        netlist, fingers = broken_netlist(text, loop)
        path = folder / f"cells_{loop}.spice"
        path.write_text(netlist)
        print(f"{name}: loop opened at {fingers} gate(s)", flush=True)
        figures, _ = spice.run(deck(loop, path), loop, folder)
        for index, offset in enumerate(CONTROLS):
            keys = [f"{figure}_{index}_{unit}" for figure, unit in
                    (("dc_gain", "db"), ("dc_phase", "deg"), ("unity", "hz"), ("margin", "deg"))]
            missing = [key for key in keys if key not in figures]
            if missing:
                raise LoopError(f"{name} did not print {', '.join(missing)}")
            gain, phase, unity, margin = (figures[key] for key in keys)

            # A loop whose low-frequency phase is not near zero is not negative feedback
            if abs(phase) > 45:
                raise LoopError(f"{name} at control {offset:+.2f} V starts at {phase:.1f} deg")
            print(f"{name}, control {offset:+.2f} V: {gain:.1f} dB at 1 Hz, "
                  f"unity at {unity / 1e6:.3f} MHz, margin {margin:.1f} deg", flush=True)
            margins[loop.split("_")[0]].append(margin)

    print(f"pm_deg = {min(margins['follower']):.2f}")
    print(f"shifter_pm_deg = {min(margins['shifter']):.2f}")
    print(f"return_pm_deg = {min(margins['return']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, LoopError) as error:
        print(f"fvfloop: {error}", file=sys.stderr)
        sys.exit(1)
