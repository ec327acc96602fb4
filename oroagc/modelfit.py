"""Fits of the gain-path model to block simulations, and the model's figures."""

import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MIN_POINTS = 5
HEADER = "# control offset (V), transistor gain (dB), model gain (dB)"


class FitError(ValueError):
    """The data cannot be fitted or judged."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def _columns(*arrays, names):
    out = [np.asarray(array, dtype=float) for array in arrays]
    shape = out[0].shape
    for array, name in zip(out, names):
        if array.ndim != 1 or array.shape != shape:
            raise FitError(f"{name} must be a one-dimensional array as long as {names[0]}")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name} holds a value that is not finite")
    if shape[0] < MIN_POINTS:
        raise FitError(f"{shape[0]} points, at least {MIN_POINTS} are needed")
    return out


def _positive(array, name):
    if np.any(array <= 0):
        raise FitError(f"{name} must be positive at every point")


def _solved(result, what):
    if not result.success:
        raise FitError(f"the {what} fit did not converge: {result.message}")
    return result.x


# Quasi-static sweeps

def staircase(levels, hold, ramp=0.25):
    """PWL points that step through levels, and the time at the end of each hold.

    Each step ramps over a quarter of the hold, and every sample falls on a
    breakpoint, so the simulator lands on it exactly.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 1 or not np.all(np.isfinite(levels)):
        raise FitError("the levels must be a non-empty one-dimensional array of numbers")
    if hold <= 0 or not 0 < ramp < 1:
        raise FitError("the hold must be positive and the ramp a fraction of it")
    points, samples = [(0.0, float(levels[0]))], []
    for index, level in enumerate(levels):
        start = index * hold
        if index:
            points.append((start + ramp * hold, float(level)))
        points.append((start + hold, float(level)))
        samples.append(start + hold)
    return points, np.array(samples)


def pick_samples(time, values, samples, tolerance):
    """Rows of a transient record at the sample times, the last row at each."""
    time = np.asarray(time, dtype=float)
    picked = []
    for sample in samples:
        rows = np.flatnonzero(np.abs(time - sample) <= tolerance)
        if not len(rows):
            raise FitError(f"the record holds no time point at {sample:g}")
        picked.append(rows[-1])
    return [np.asarray(value, dtype=float)[picked] for value in values]


# Control clamp

def clamp(offset, gctl, vclamp, pclamp):
    """Control after the clamp, x = g v / (1 + |g v / vclamp|^p)^(1/p)."""
    scaled = gctl * np.asarray(offset, dtype=float)
    return scaled / (1.0 + np.abs(scaled / vclamp) ** pclamp) ** (1.0 / pclamp)


def fit_clamp(offset, control):
    """Fit the clamp's gain, level and sharpness to the control that reaches the quad."""
    offset, control = _columns(offset, control, names=("offset", "control"))
    if np.max(np.abs(offset)) <= 0:
        raise FitError("the control offset never leaves zero")
    scale = np.max(np.abs(offset))

    def residual(p):
        return (clamp(offset, p[0], p[1], p[2]) - control) / scale

    start = [1.0, 1.5 * scale, 4.0]
    p = _solved(least_squares(residual, start, bounds=([0.5, 0.01, 1.0], [2.0, 10.0, 40.0])), "clamp")
    return {"gctl": p[0], "vclamp": p[1], "pclamp": p[2]}


# Quad and kIQ sources

def quad_currents(control, iq, vov, ka, kb):
    """Branch currents (A, B): IQ (1 -+ u)^2 plus each branch's kIQ, one branch off past |u| = 1."""
    u = np.asarray(control, dtype=float) / vov
    inner = np.abs(u) < 1.0
    i1 = np.where(inner, iq * (1.0 - u) ** 2, np.where(u <= -1.0, -4.0 * iq * u, 0.0))
    i2 = np.where(inner, iq * (1.0 + u) ** 2, np.where(u >= 1.0, 4.0 * iq * u, 0.0))
    return i1 + ka * iq, i2 + kb * iq


def fit_quad(control, current_a, current_b):
    """Fit IQ, Vov, kA and kB to both branch currents, each in relative error."""
    control, current_a, current_b = _columns(control, current_a, current_b,
                                             names=("control", "current_a", "current_b"))
    _positive(current_a, "current_a")
    _positive(current_b, "current_b")
    span = np.max(np.abs(control))
    if span <= 0:
        raise FitError("the control never leaves zero")

    # Start from the quadratic that both branches share.
    total = np.polyfit(control, current_a + current_b, 2)
    difference = np.polyfit(control, current_b - current_a, 1)
    curvature = max(total[0] / 2.0, 1e-12)
    iq0 = max(difference[0] ** 2 / (16.0 * curvature), 1e-12)
    vov0 = max(math.sqrt(iq0 / curvature), 1.1 * span)
    k0 = max(total[2] / (2.0 * iq0) - 1.0, 0.01)

    def residual(p):
        a, b = quad_currents(control, p[0] * 1e-6, p[1], p[2], p[3])
        return np.concatenate([a / current_a - 1.0, b / current_b - 1.0])

    start = [iq0 * 1e6, vov0, k0, k0]
    lower, upper = [1e-3, 1.01 * span, 0.0, 0.0], [1e3, 10.0, 10.0, 10.0]
    start = np.clip(start, lower, [u * 0.999 for u in upper])
    p = _solved(least_squares(residual, start, bounds=(lower, upper)), "quad")
    return {"iq": p[0] * 1e-6, "vov": p[1], "ka": p[2], "kb": p[3]}


# Triode divider

def divider_vgen(current_a, current_b, beta5, rdiv, delta, ratio):
    """VGEN from beta5 [(R IA + delta) V + (r - 1/2) V^2] = IB."""
    current_a = np.asarray(current_a, dtype=float)
    current_b = np.asarray(current_b, dtype=float)
    linear = beta5 * (rdiv * current_a + delta)
    square = beta5 * (ratio - 0.5)
    root = np.sqrt(np.maximum(linear ** 2 + 4.0 * square * current_b, 1e-30))
    return 2.0 * current_b / (linear + root)


def fit_divider(current_a, current_b, vgen, ratio):
    """Fit beta5, R and delta at the return divider's ratio, in dB of VGEN."""
    current_a, current_b, vgen = _columns(current_a, current_b, vgen,
                                          names=("current_a", "current_b", "vgen"))
    for array, name in ((current_a, "current_a"), (current_b, "current_b"), (vgen, "vgen")):
        _positive(array, name)

    # The law is linear in beta5 R, beta5 delta and beta5, so a weighted solve starts the fit.
    design = np.column_stack([current_a * vgen, vgen, (ratio - 0.5) * vgen ** 2]) / current_b[:, None]
    (beta_r, beta_delta, beta5), *_ = np.linalg.lstsq(design, np.ones_like(vgen), rcond=None)
    start = [beta5 * 1e4, beta_r / beta5 * 1e-5, beta_delta / beta5]
    # Far from the law the linear solve can give a negative beta5; start near the drawn M5 and R then.
    if beta5 <= 0 or beta_r <= 0 or abs(start[2]) >= 1.0:
        start = [5.0, 1.0, 0.0]

    def residual(p):
        model = divider_vgen(current_a, current_b, p[0] * 1e-4, p[1] * 1e5, p[2], ratio)
        return 20.0 * np.log10(model / vgen)

    p = _solved(least_squares(residual, start, bounds=([1e-4, 1e-4, -1.0], [1e4, 1e4, 1.0])), "divider")
    return {"beta5": p[0] * 1e-4, "rdiv": p[1] * 1e5, "delta": p[2], "ratio": ratio}


# V-I converter

def tail_current(vgen, rs, vos, ilim, plim):
    """2 (VGEN - Vos) / Rs, held under the limit ilim."""
    linear = np.maximum(2.0 * (np.asarray(vgen, dtype=float) - vos) / rs, 0.0)
    return linear / (1.0 + (linear / ilim) ** plim) ** (1.0 / plim)


def fit_converter(vgen, tail):
    """Fit Rs, the input offset and the current limit, in relative error of the tail current."""
    vgen, tail = _columns(vgen, tail, names=("vgen", "tail"))
    _positive(vgen, "vgen")
    _positive(tail, "tail")
    slope, offset = np.polyfit(vgen[: max(MIN_POINTS, len(vgen) // 4)], tail[: max(MIN_POINTS, len(vgen) // 4)], 1)
    if slope <= 0:
        raise FitError("the tail current does not rise with VGEN")

    def residual(p):
        model = tail_current(vgen, p[0] * 1e4, p[1] * 1e-3, p[2] * 1e-6, p[3])
        return np.log(np.maximum(model, 1e-15) / tail)

    start = [2.0 / slope * 1e-4, -offset / slope * 1e3, tail.max() * 1e6, 8.0]
    p = _solved(least_squares(residual, start, bounds=([0.01, -50.0, 0.01, 1.0], [1e3, 50.0, 1e3, 60.0])),
                "converter")
    return {"rs": p[0] * 1e4, "vos": p[1] * 1e-3, "ilim": p[2] * 1e-6, "plim": p[3]}


# Gain core

def slope_factor(tail, n, nsqrt, nlin):
    """Slope factor n in weak inversion, rising with the tail current as the pair leaves it."""
    scaled = np.asarray(tail, dtype=float) / 1e-6
    return n + nsqrt * np.sqrt(scaled) + nlin * scaled


def gain_core_gain(tail, rl, n, nsqrt, nlin, lam, thermal):
    """Small-signal gain Itail (RL || ro) / (2 n UT), with ro = 1 / (lambda Itail / 2)."""
    tail = np.asarray(tail, dtype=float)
    output = 1.0 / (1.0 / rl + lam * tail / 2.0)
    return tail * output / (2.0 * slope_factor(tail, n, nsqrt, nlin) * thermal)


def output_network(frequency_a, frequency_b, load_a, load_b, rl, tail):
    """Output resistance, the pair's own capacitance and lambda from the pole at two loads.

    Each device's output resistance is 1 / (lambda Itail / 2), in parallel with RL.
    """
    if min(frequency_a, frequency_b) <= 0 or not math.isfinite(frequency_a + frequency_b):
        raise FitError("a pole frequency is not a positive number")
    if load_b <= load_a or frequency_b >= frequency_a:
        raise FitError("the larger load must give the lower pole")
    rout = (1.0 / frequency_b - 1.0 / frequency_a) / (2.0 * math.pi * (load_b - load_a))
    cpair = 1.0 / (2.0 * math.pi * rout * frequency_a) - load_a
    if rout > 1.001 * rl or cpair < 0 or tail <= 0:
        raise FitError(f"the pole gives {rout:.4g} Ohm and {cpair:.4g} F, outside RL and zero")
    lam = max(1.0 / rout - 1.0 / rl, 0.0) / (tail / 2.0)
    return {"rout": rout, "cout": cpair, "lambda": lam}


def fit_gain_core(tail, gain, rl, lam, thermal):
    """Fit the slope factor's three terms to the gain against tail current, in dB."""
    tail, gain = _columns(tail, gain, names=("tail", "gain"))
    _positive(tail, "tail")
    _positive(gain, "gain")

    def residual(p):
        model = gain_core_gain(tail, rl, p[0], p[1], p[2], lam, thermal)
        return 20.0 * np.log10(np.maximum(model, 1e-30) / gain)

    weak = float(np.min(tail * rl / (2.0 * thermal * gain)))
    p = _solved(least_squares(residual, [weak, 0.0, 0.0], bounds=([0.3, -5.0, -5.0], [10.0, 5.0, 5.0])),
                "gain core")
    if np.any(slope_factor(tail, *p) <= 0.3):
        raise FitError("the fitted slope factor falls below 0.3 inside the data")
    return {"n": p[0], "nsqrt": p[1], "nlin": p[2]}


# Figures

def largest_difference(control, first, second, span):
    """Largest |first - second| over control points inside the span, and where it falls."""
    control, first, second = _columns(control, first, second, names=("control", "first", "second"))
    low, high = span
    inside = (control >= low - 1e-9) & (control <= high + 1e-9)
    if control.min() > low + 1e-9 or control.max() < high - 1e-9:
        raise FitError(f"the curves cover {control.min():g} to {control.max():g} V, not {low:g} to {high:g} V")
    if np.count_nonzero(inside) < MIN_POINTS:
        raise FitError("too few points inside the span")
    difference = np.abs(first - second)
    difference[~inside] = -1.0
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(control[worst])


def thd_dbc(time, value, frequency, start, periods, harmonics=9):
    """THD of a tone over whole periods from start, by a least-squares fit of its harmonics.

    The window is resampled on a uniform grid first, so that the simulator's
    own steps do not weight the fit.
    """
    time, value = _columns(time, value, names=("time", "value"))
    if frequency <= 0:
        raise FitError("the frequency must be positive")
    if periods != int(periods) or periods < 1:
        raise FitError(f"the window must hold a whole number of periods, not {periods}")
    if np.any(np.diff(time) <= 0):
        raise FitError("the record's time does not rise monotonically")
    stop = start + periods / frequency
    if time[0] > start + 1e-15 or time[-1] < stop * (1 - 1e-9):
        raise FitError(f"the record covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    points = int(periods) * 64 * (harmonics + 1)
    grid = start + np.arange(points) * (stop - start) / points
    sample = np.interp(grid, time, value)
    phase = 2.0 * np.pi * frequency * (grid - start)
    basis = [np.ones_like(grid)]
    for order in range(1, harmonics + 1):
        basis += [np.sin(order * phase), np.cos(order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), sample, rcond=None)
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    if amplitudes[0] <= 0:
        raise FitError("the record holds no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    return 20.0 * math.log10(max(distortion, 1e-300) / amplitudes[0]), float(amplitudes[0])


def write_curves(path, control, transistor, model):
    lines = [HEADER] + [f"{x:.6f} {a:.6f} {b:.6f}" for x, a, b in zip(control, transistor, model)]
    path.write_text("\n".join(lines) + "\n")


def read_curves(path):
    """Read the curves file: the header line, then three numbers a line."""
    try:
        text = open(path).read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    lines = text.splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise FitError(f"{path}: the first line is not the header {HEADER!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != 3:
            raise FitError(f"{path}:{number}: expected three numbers, got {line!r}")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise FitError(f"{path} holds {len(rows)} points, at least {MIN_POINTS} are needed")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]
