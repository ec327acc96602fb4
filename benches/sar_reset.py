#!/usr/bin/env python3
"""SAR reset test in Icarus, on the RTL and on the flow's synthesised netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests/sar/sar_reset_tb.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def unknown_outputs(log):
    """Count of unknown output bits that one run of the reset test printed."""
    counts = FIGURE.findall(log)
    if len(counts) != 1:
        raise ValueError(f"the reset test printed its count {len(counts)} times, not once")
    return int(counts[0])


def run(command, cwd, log_name):
    print("running " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run([str(part) for part in command], cwd=cwd, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (cwd / log_name).write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:])
        sys.exit(f"{Path(str(command[0])).name} exited with {result.returncode} (log in {log_name})")
    return result.stdout


def reset_test(view, sources, defines, folder):
    image = folder / f"{view}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", image, *sources], folder, f"{view}_build.log")
    log = run(["vvp", "-n", image], folder, f"{view}.log")
    for line in log.splitlines():
        if not FIGURE.match(line):
            print(f"{view}: {line}")
    count = unknown_outputs(log)
    print(f"{view}: {count} output bits unknown", flush=True)
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sar_reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        sys.exit("FLOW_HOME and PDK_ROOT must both be set")

    # Test the RTL
    total = reset_test("rtl", [TESTBENCH, ROOT / "rtl/sar.sv"], [], folder)

    # Synthesise with the flow's own synthesis step
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    run(["make", "-f", Path(flow_home) / "Makefile", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "synth"], work, "synth.log")
    netlist = work / "results/sky130hd/sar/base/1_2_yosys.v"
    if not netlist.is_file():
        sys.exit(f"the flow's synthesis left no netlist at {netlist}")

    # Test the netlist on the kit's functional cell models
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    total += reset_test("netlist", [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", TESTBENCH, netlist],
                        ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"], folder)

    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    main()
