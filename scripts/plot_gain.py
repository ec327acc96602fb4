#!/usr/bin/env python3
"""Plot gain against control from a gainlin sweep."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc.dblin import measure, read_sweep  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="sweep.txt written by benches/gainlin.py")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", required=True, help="run that made the sweep, shown on the plot")
    args = parser.parse_args()

    print(f"reading {args.sweep}")
    control, gain = read_sweep(args.sweep)
    result = measure(control, gain)
    line = np.polyval(np.polyfit(control, gain, 1), control)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(control * 1e3, gain, "o-", markersize=3, label="schematic")
    upper.plot(control * 1e3, line, "--", linewidth=1, label="least-squares line")
    upper.set_ylabel("gain at 1 kHz (dB)")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(True, alpha=0.3)
    upper.set_title(f"range {result.range_db:.1f} dB, line error {result.lin_err_db:.2f} dB", fontsize=9)
    lower.plot(control * 1e3, gain - line, "o-", markersize=3)
    lower.axhline(1.0, color="grey", linewidth=0.8)
    lower.axhline(-1.0, color="grey", linewidth=0.8)
    lower.set_xlabel("VCTL - VCREF (mV)")
    lower.set_ylabel("error (dB)")
    lower.grid(True, alpha=0.3)
    figure.text(0.01, 0.005, args.label, fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
