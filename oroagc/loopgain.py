"""Stability margins of a loop gain measured over frequency."""

from dataclasses import dataclass

import numpy as np

MIN_POINTS = 20
HEADER = ("frequency", "loop_re", "loop_im", "backoff_v")

# A negative-feedback loop starts near zero phase; beyond this it is taken as positive feedback
START_PHASE_LIMIT = 45.0


class LoopCurveError(ValueError):
    """The loop gain cannot be judged."""


@dataclass
class Margins:
    dc_gain_db: float
    first_unity_hz: float
    last_unity_hz: float
    phase_margin_deg: float
    gain_margin_db: float
    crossover_hz: float
    crossover_found: bool


def read_curve(path):
    """Frequency, complex loop gain and the control back-off from ngspice's wrdata with its vector names."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise LoopCurveError(f"cannot read {path}: {error}") from None
    if not lines or tuple(lines[0].split()) != HEADER:
        raise LoopCurveError(f"{path}: first line is not '{' '.join(HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise LoopCurveError(f"{path}:{number}: expected {len(HEADER)} numbers, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopCurveError(f"{path}:{number}: not a number in {line!r}") from None
    data = np.array(rows).reshape(-1, len(HEADER))
    if len(data) and np.ptp(data[:, 3]) != 0:
        raise LoopCurveError(f"{path}: the back-off column is not one value")
    backoff = float(data[0, 3]) if len(data) else 0.0
    return data[:, 0], data[:, 1] + 1j * data[:, 2], backoff


def _crossings(frequency, values, level):
    """Frequencies where values pass level, interpolated on a log frequency axis."""
    above = values >= level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = (level - values[index]) / (values[index + 1] - values[index])
        log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        found.append(10 ** log_f)
    return found


def _at(frequency, values, at):
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def margins(frequency, loop_gain):
    """Phase margin at the last unity crossing and the worst gain margin.

    The gain margin is the smallest loop-gain deficit at any frequency where the
    unwrapped phase passes -180 degrees (or -540, -900 and so on). Where the
    phase never gets there inside the sweep, the deficit at the last frequency
    is returned as a lower bound and crossover_found is False.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < MIN_POINTS:
        raise LoopCurveError(f"only {len(frequency)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise LoopCurveError("the curve holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopCurveError("frequencies must be positive and rising")
    if np.any(loop_gain == 0):
        raise LoopCurveError("the loop gain is zero at some frequency")

    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # Judge only a negative-feedback loop with gain at its lowest frequency
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise LoopCurveError(f"the phase starts at {phase[0]:.1f} deg, not near zero")
    if gain_db[0] <= 0:
        raise LoopCurveError(f"the loop gain starts at {gain_db[0]:.1f} dB, below unity")

    unity = _crossings(frequency, gain_db, 0.0)
    if not unity:
        raise LoopCurveError(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    phase_margin = 180.0 + _at(frequency, phase, unity[-1])

    # Deficit at every passage of -180 degrees, modulo a whole turn
    crossover = []
    for turn in range(int(-phase.min() // 360) + 1):
        crossover += _crossings(frequency, phase, -180.0 - 360.0 * turn)
    if crossover:
        deficits = [-_at(frequency, gain_db, at) for at in crossover]
        worst = int(np.argmin(deficits))
        gain_margin, crossover_hz, found = deficits[worst], crossover[worst], True
    else:
        gain_margin, crossover_hz, found = -float(gain_db[-1]), float(frequency[-1]), False

    return Margins(dc_gain_db=float(gain_db[0]), first_unity_hz=unity[0], last_unity_hz=unity[-1],
                   phase_margin_deg=phase_margin, gain_margin_db=gain_margin,
                   crossover_hz=crossover_hz, crossover_found=found)
