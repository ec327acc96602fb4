"""dB-linearity of a gain-control sweep."""

from dataclasses import dataclass

import numpy as np

MIN_POINTS = 5


class SweepError(ValueError):
    """The sweep cannot be judged."""


@dataclass
class Linearity:
    range_db: float
    max_gain_db: float
    lin_err_db: float
    slope_db_per_v: float
    range_1db_db: float


def read_sweep(path):
    """Read control voltage and gain in dB, two numbers a line, '#' comments."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    control, gain = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise SweepError(f"{path}:{number}: expected two numbers, got {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {line!r}") from None
        control.append(values[0])
        gain.append(values[1])
    return np.array(control), np.array(gain)


def _line_error(control, gain):
    slope, offset = np.polyfit(control, gain, 1)
    return slope, gain - (slope * control + offset)


def widest_window(control, gain, tolerance=1.0):
    """Largest gain range of a contiguous window held within tolerance of its own line."""
    best = 0.0
    count = len(control)
    for start in range(count):
        for stop in range(start + MIN_POINTS, count + 1):
            part_control, part_gain = control[start:stop], gain[start:stop]
            _, error = _line_error(part_control, part_gain)
            if np.max(np.abs(error)) <= tolerance:
                best = max(best, float(part_gain.max() - part_gain.min()))
    return best


def measure(control, gain, span=None):
    """Fit gain in dB against control voltage over the span and judge the line."""
    control = np.asarray(control, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if control.shape != gain.shape or control.ndim != 1:
        raise SweepError("control and gain must be two equal one-dimensional arrays")
    if not np.all(np.isfinite(control)) or not np.all(np.isfinite(gain)):
        raise SweepError("the sweep holds a value that is not finite")
    if np.any(np.diff(control) <= 0):
        raise SweepError("control voltages must rise strictly")
    if span is not None:
        low, high = span
        if control[0] > low + 1e-9 or control[-1] < high - 1e-9:
            raise SweepError(f"the sweep covers {control[0]:g} to {control[-1]:g} V, not the span {low:g} to {high:g} V")
        inside = (control >= low - 1e-9) & (control <= high + 1e-9)
        control, gain = control[inside], gain[inside]
    if len(control) < MIN_POINTS:
        raise SweepError(f"a sweep needs at least {MIN_POINTS} points, got {len(control)}")

    slope, error = _line_error(control, gain)
    if slope <= 0:
        raise SweepError(f"gain falls with control (slope {slope:.3g} dB/V)")
    return Linearity(
        range_db=float(gain.max() - gain.min()),
        max_gain_db=float(gain.max()),
        lin_err_db=float(np.max(np.abs(error))),
        slope_db_per_v=float(slope),
        range_1db_db=widest_window(control, gain),
    )


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="dB-linearity of a gain sweep")
    parser.add_argument("sweep", help="file of control voltage and gain in dB, one pair a line")
    parser.add_argument("--span", nargs=2, type=float, metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)
    result = measure(*read_sweep(args.sweep), span=args.span)
    print(f"range_db = {result.range_db:.4f}")
    print(f"max_gain_db = {result.max_gain_db:.4f}")
    print(f"lin_err_db = {result.lin_err_db:.4f}")
    print(f"slope_db_per_v = {result.slope_db_per_v:.4f}")
    print(f"range_1db_db = {result.range_1db_db:.4f}")


if __name__ == "__main__":
    main()
