"""Amplitude of a tone of known frequency in a sampled record."""

import numpy as np

MIN_POINTS = 16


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


def amplitude(time, value, frequency, start=None, stop=None):
    """Peak amplitude of the sine at frequency, by a least-squares fit with an offset."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ToneError("time and value must be two equal one-dimensional arrays")
    if frequency <= 0:
        raise ToneError("the frequency must be positive")
    window = np.ones(time.shape, dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    time, value = time[window], value[window]
    if len(time) < MIN_POINTS:
        raise ToneError(f"the window holds {len(time)} samples, at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(value)):
        raise ToneError("the record holds a value that is not finite")
    if time[-1] - time[0] < 0.2 / frequency:
        raise ToneError("the window is shorter than a fifth of a period")
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(sine, cosine))
