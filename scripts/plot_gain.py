#!/usr/bin/env python3
"""Plot gain against control at each corner: schematic, extracted and model curves."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc.dblin import SweepError, measure  # noqa: E402
from plot_common import finish, page  # noqa: E402

VIEWS = {"schematic": ("o-", 3), "extracted": ("s-", 3), "model": ("--", 0)}


def read_columns(path, count):
    """Rows of exactly count numbers, '#' comments, the first column rising."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != count:
            raise SweepError(f"{path}:{number}: expected {count} numbers, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise SweepError(f"{path} holds {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SweepError(f"{path}: the control offsets do not rise")
    return table


def read_view(view, path):
    """Control offset and gain of one view; a model file holds the model's gain in its third column."""
    if view == "model":
        table = read_columns(path, 3)
        return table[:, 0], table[:, 2]
    table = read_columns(path, 2)
    return table[:, 0], table[:, 1]


def corner_files(pairs, view):
    files = {}
    for pair in pairs or []:
        corner, separator, path = pair.partition("=")
        if not separator or not corner or not path:
            raise SweepError(f"--{view} takes CORNER=FILE, not {pair!r}")
        if corner in files:
            raise SweepError(f"--{view} names {corner} twice")
        files[corner] = path
    return files


def gather(args):
    """Each corner's curves by view, in the order the corners were given."""
    views = ["schematic", "extracted"] + ([] if args.no_model else ["model"])
    if args.no_model and args.model:
        raise SweepError("--no-model and --model were both given")
    files = {view: corner_files(getattr(args, view), view) for view in views}
    corners = list(dict.fromkeys(corner for view in views for corner in files[view]))
    if not corners:
        raise SweepError("no curves given")
    curves = {}
    for corner in corners:
        missing = [view for view in views if corner not in files[view]]
        if missing:
            hint = "" if args.no_model or missing != ["model"] else " (use --no-model until the model bench runs)"
            raise SweepError(f"{corner} has no {' or '.join(missing)} curve{hint}")
        curves[corner] = {}
        for view in views:
            print(f"reading {view} {corner}: {files[view][corner]}")
            curves[corner][view] = read_view(view, files[view][corner])
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--schematic", action="append", metavar="CORNER=FILE", help="gainlin sweep.txt from --schematic")
    parser.add_argument("--extracted", action="append", metavar="CORNER=FILE", help="gainlin sweep.txt")
    parser.add_argument("--model", action="append", metavar="CORNER=FILE", help="curves.txt of the model bench")
    parser.add_argument("--no-model", action="store_true", help="draw without the model curves")
    parser.add_argument("--label", action="append", required=True, help="view and command, printed under the plot")
    args = parser.parse_args()

    curves = gather(args)
    figure, axes = page(2, len(curves), sharex=True, sharey="row", squeeze=False,
                        gridspec_kw={"height_ratios": [2, 1]})
    for column, (corner, views) in enumerate(curves.items()):
        upper, lower = axes[0][column], axes[1][column]
        for view, (control, gain) in views.items():
            result = measure(control, gain)
            line = np.polyval(np.polyfit(control, gain, 1), control)
            style, marker = VIEWS[view]
            print(f"{corner} {view}: range {result.range_db:.2f} dB, line error {result.lin_err_db:.3f} dB")
            upper.plot(control * 1e3, gain, style, markersize=marker,
                       label=f"{view}: {result.range_db:.1f} dB, {result.lin_err_db:.2f} dB off line")
            lower.plot(control * 1e3, gain - line, style, markersize=marker)
        upper.set_title(corner, fontsize=10)
        upper.legend(loc="upper left", fontsize=7)
        lower.axhline(1.0, color="grey", linewidth=0.8)
        lower.axhline(-1.0, color="grey", linewidth=0.8)
        lower.set_xlabel("VCTL - VCREF (mV)")
        for part in (upper, lower):
            part.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("gain at 1 kHz (dB)")
    axes[1][0].set_ylabel("error from own line (dB)")
    finish(figure, args.label, args.output)


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"plot_gain: {error}", file=sys.stderr)
        sys.exit(1)
