#!/usr/bin/env python3
"""Branch balance of the generator core alone, before and after a 5-bit trim search."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc import spice  # noqa: E402
from oroagc.testbench import SOLVER_OPTIONS  # noqa: E402

BITS = 5
FIGURES = ("imbalance_untrimmed_pct", "imbalance_pct", "gtrim_code")


def imbalance(tag):
    return ["let ia = i(vsa)", "let ib = i(vsb)",
            "let unbalance = 200 * (ia - ib) / (ia + ib)",
            f"echo {tag} $&ia $&ib $&unbalance"]


def deck():
    root = spice.project_root()
    lines = ["* expcore trim search", *spice.header_lines(),
             f".include {root / 'circuits/bias.sp'}",
             ".csparam high = {dvdd}",
             "vavdd avdd 0 {vdd}",
             "ibias avdd ibias 5u",
             "ribias avdd ibias 20meg",
             "xbias avdd 0 ibias vbn vbnc vbp vbpc bias",
             "vzero zero_src 0 0.45",
             "rzero zero_src zero 10k",
             *(f"vg{bit} gtrim{bit} 0 dc {{dvdd}}" if bit == BITS - 1 else f"vg{bit} gtrim{bit} 0 dc 0"
               for bit in range(BITS)),
             "xdut avdd 0 zero zero gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 da db vbt vbn vbnc vbp vbpc expcore",
             "vsa da fa 0",
             "vsb db fb 0",
             "xfa fa fa 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6",
             "xfb fb fb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6",
             SOLVER_OPTIONS, ".control", "set num_threads=1",
             "op", *imbalance("mid"),
             f"alter vg{BITS - 1} dc = 0"]

    # Each bit stays set while DA still carries less than DB, so the code lives in the sources.
    for bit in reversed(range(BITS)):
        lines += [f"alter vg{bit} dc = $&high", "op", *imbalance(f"bit{bit}"),
                  "if ia ge ib", f"alter vg{bit} dc = 0", "end"]
    lines += ["op", *imbalance("final")]
    lines += [f"let level{bit} = v(gtrim{bit}) / high" for bit in range(BITS)]
    lines += ["let code = " + " + ".join(f"{1 << bit} * (level{bit} gt 0.5)" for bit in range(BITS)),
              "echo code $&code", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    _, log = spice.run(deck(), "trim", folder)
    steps = {}
    for line in log.splitlines():
        words = line.split()
        if words and re.fullmatch(r"mid|bit\d|final|code", words[0]):
            steps[words[0]] = [float(value) for value in words[1:]]
            print(line.strip())
    missing = [step for step in ("mid", "final", "code", *(f"bit{bit}" for bit in range(BITS))) if step not in steps]
    if missing:
        raise spice.SimulationError(f"the search printed no line for {', '.join(missing)}")

    values = dict(zip(FIGURES, (steps["mid"][2], steps["final"][2], steps["code"][0])))
    print(f"imbalance_untrimmed_pct = {values['imbalance_untrimmed_pct']:.4f}")
    print(f"imbalance_pct = {values['imbalance_pct']:.4f}")
    print(f"gtrim_code = {int(round(values['gtrim_code']))}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
