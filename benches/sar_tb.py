#!/usr/bin/env python3
"""SAR testbench in Verilator."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/sar/sar_tb.sv", ROOT / "rtl/sar.sv"]
SEED = 7

# The model is small and runs for milliseconds, so the C++ is built without
# optimisation: it halves the build time.
BUILD_FLAGS = ["--binary", "--timing", "--x-initial", "unique", "--top-module", "sar_tb",
               "--build-jobs", "2", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]


def run(command, cwd):
    print("running " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run([str(part) for part in command], cwd=cwd, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return result.returncode, result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sar_tb")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Build the model
    status, log = run(["verilator", *BUILD_FLAGS, "-Mdir", folder / "obj", *SOURCES], folder)
    (folder / "build.log").write_text(log)
    if status != 0:
        sys.stdout.write(log)
        sys.exit(f"verilator failed to build the testbench (exit {status})")
    print("built the testbench", flush=True)

    # Run every die with a fixed seed for the scrambled comparators and the
    # random start of every flop
    status, log = run([folder / "obj/Vsar_tb", f"+verilator+seed+{SEED}", "+verilator+rand+reset+2"], folder)
    sys.stdout.write(log)
    if status != 0:
        sys.exit(f"the testbench exited with {status}")
    if len(re.findall(r"^failures = \d+$", log, re.MULTILINE)) != 1:
        sys.exit("the testbench did not print its count of failures once")


if __name__ == "__main__":
    main()
