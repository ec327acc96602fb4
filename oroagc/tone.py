"""Amplitude of a tone of known frequency in a sampled record."""

import numpy as np

MIN_POINTS = 16
POINTS_PER_PERIOD = 256
# A linear interpolation across a gap of a fiftieth of a period loses at most
# 0.2% of the amplitude.
MAX_GAP_PERIODS = 1 / 50


class ToneError(ValueError):
    """The record cannot be fitted."""


def read_columns(path, columns):
    """Read whitespace-separated numbers, as ngspice's wrdata writes them."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ToneError(f"cannot read {path}: {error}") from None
    if data.shape[1] < columns:
        raise ToneError(f"{path} has {data.shape[1]} columns, expected {columns}")
    return data


def amplitude(time, value, frequency, start, periods=1):
    """Peak amplitude of the sine at frequency over whole periods from start.

    The window is resampled on a uniform grid, so that the simulator's
    variable time step does not weight the fit, and fitted with a sine, a
    cosine, an offset and a slope, so that a slow drift is not read as tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ToneError("time and value must be two equal one-dimensional arrays")
    if frequency <= 0:
        raise ToneError("the frequency must be positive")
    if periods != int(periods) or periods < 1:
        raise ToneError(f"the window must hold a whole number of periods, not {periods}")
    if len(time) < MIN_POINTS:
        raise ToneError(f"the record holds {len(time)} samples, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ToneError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ToneError("the record's time does not rise monotonically")

    # Check the window against the record
    period = 1 / frequency
    stop = start + int(periods) * period
    if start < time[0] or stop > time[-1]:
        raise ToneError(f"the window {start:.4g} s to {stop:.4g} s lies outside the record, "
                        f"{time[0]:.4g} s to {time[-1]:.4g} s")
    inside = np.flatnonzero((time > start) & (time < stop))
    if len(inside) < MIN_POINTS:
        raise ToneError(f"the window holds {len(inside)} samples, at least {MIN_POINTS} are needed")
    edges = np.concatenate(([inside[0] - 1], inside, [inside[-1] + 1]))
    gap = np.max(np.diff(time[edges]))
    if gap > MAX_GAP_PERIODS * period:
        raise ToneError(f"the record has a gap of {gap:.3g} s, more than a fiftieth of a period")

    # Resample whole periods and fit
    grid = start + np.arange(int(periods) * POINTS_PER_PERIOD) * period / POINTS_PER_PERIOD
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    slope = (grid - grid.mean()) / period
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase), slope])
    (sine, cosine, _, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(sine, cosine))
