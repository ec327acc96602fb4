"""Readers and page set-up shared by the plot scripts."""

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# 900 x 600 pixels
FIGURE_SIZE = (9.0, 6.0)
DPI = 100


class CurveError(ValueError):
    """A curve file that is missing, garbled or too short."""


def read_wrdata(path, vectors):
    """Scale and vectors from an ngspice wrdata file of that many vectors.

    wrdata writes the scale before each vector, so every other column must
    repeat the first one.
    """
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 * vectors:
            raise CurveError(f"{path}:{number}: {len(words)} columns, expected {2 * vectors}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise CurveError(f"{path} holds {len(rows)} rows")
    table = np.array(rows)
    scale = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=0):
            raise CurveError(f"{path}: the scale of vector {column // 2 + 1} differs from the first")
    if np.isnan(scale).any() or np.any(np.diff(scale) <= 0):
        raise CurveError(f"{path}: the scale does not rise")
    return scale, [table[:, column] for column in range(1, 2 * vectors, 2)]


def value_at(scale, values, point, logarithmic=False):
    """A curve's value at one point of its scale, interpolated."""
    if not scale[0] <= point <= scale[-1]:
        raise CurveError(f"{point:g} is outside the curve, {scale[0]:g} to {scale[-1]:g}")
    if logarithmic:
        return float(np.interp(math.log10(point), np.log10(scale), values))
    return float(np.interp(point, scale, values))


def page(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)


def finish(figure, labels, output):
    """Write the run's labels under the plot and save it."""
    text = "\n".join(labels)
    lines = len(labels)
    figure.tight_layout(rect=(0, 0.025 * lines + 0.01, 1, 1))
    figure.text(0.01, 0.008, text, fontsize=7, color="dimgrey", va="bottom")
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"wrote {output}")
