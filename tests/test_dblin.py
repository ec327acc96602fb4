"""Tests of the dB-linearity extractor."""

from pathlib import Path

import numpy as np
import pytest

from oroagc.dblin import SweepError, measure, read_sweep

CASES = Path(__file__).parent / "cases"
SPAN = (-0.15, 0.15)


def unequal_sweep(first, second):
    # Deviations at -0.075 V and +0.075 V, balanced by small ones at both ends
    # so that the least-squares line stays on the ideal one.
    control = np.linspace(-0.15, 0.15, 21)
    deviation = np.zeros(21)
    deviation[5], deviation[15] = first, second
    spread = 5.0 * (first - second) / 19.0
    low = (-(first + second) / 2.0 - spread) / 2.0
    deviation[[0, 1]] = low
    deviation[[19, 20]] = low + spread
    return control, 100.0 * control + deviation


def test_ideal_exponential_has_no_error():
    print("reading the ideal sweep")
    control, gain = read_sweep(CASES / "ideal_sweep.txt")
    result = measure(control, gain, span=SPAN)
    assert result.lin_err_db == pytest.approx(0.0, abs=1e-5)
    assert result.range_db == pytest.approx(118.0 * 0.3, abs=1e-4)
    assert result.slope_db_per_v == pytest.approx(118.0, rel=1e-6)
    assert result.max_gain_db == pytest.approx(4.0 + 118.0 * 0.15, abs=1e-4)
    assert result.range_1db_db == pytest.approx(result.range_db, abs=1e-4)


def test_doubled_slope_doubles_the_range():
    control, gain = read_sweep(CASES / "ideal_sweep.txt")
    single = measure(control, gain, span=SPAN)
    double = measure(control, 2.0 * gain, span=SPAN)
    assert double.range_db == pytest.approx(2.0 * single.range_db, rel=1e-9)
    assert double.slope_db_per_v == pytest.approx(2.0 * single.slope_db_per_v, rel=1e-9)


def test_inverted_slope_is_refused():
    control, gain = read_sweep(CASES / "ideal_sweep.txt")
    with pytest.raises(SweepError, match="falls"):
        measure(control, -gain, span=SPAN)


@pytest.mark.parametrize("first, second", [(0.7, -0.4), (-0.4, 0.7), (-0.7, 0.4), (0.4, -0.7)])
def test_unequal_deviations_give_the_worst(first, second):
    control, gain = unequal_sweep(first, second)
    line = np.polyfit(control, gain, 1)
    assert line[0] == pytest.approx(100.0, abs=1e-9)
    result = measure(control, gain, span=SPAN)
    assert result.lin_err_db == pytest.approx(0.7, abs=1e-9)


def test_a_window_within_one_db_is_found():
    control = np.linspace(-0.15, 0.15, 31)
    gain = 100.0 * control
    gain[-3:] += np.array([3.0, 6.0, 9.0])
    result = measure(control, gain, span=SPAN)
    assert result.lin_err_db > 1.0
    assert result.range_1db_db == pytest.approx(100.0 * 0.27, abs=1e-6)


def test_missing_sweep_fails():
    with pytest.raises(SweepError, match="cannot read"):
        read_sweep(CASES / "no_such_sweep.txt")


def test_truncated_sweep_fails():
    control, gain = read_sweep(CASES / "truncated_sweep.txt")
    with pytest.raises(SweepError, match="not the span"):
        measure(control, gain, span=SPAN)
    with pytest.raises(SweepError, match="at least"):
        measure(control, gain)


def test_garbled_sweep_fails():
    with pytest.raises(SweepError, match="expected two numbers|not a number"):
        read_sweep(CASES / "garbled_sweep.txt")


def test_non_finite_gain_fails():
    control, gain = read_sweep(CASES / "ideal_sweep.txt")
    gain[7] = np.nan
    with pytest.raises(SweepError, match="not finite"):
        measure(control, gain, span=SPAN)
