"""Tests of the tone fit."""

import numpy as np
import pytest

from oroagc.tone import ToneError, amplitude, read_columns

FREQUENCY = 20e3
PERIOD = 1 / FREQUENCY


def record(peak, offset=0.0, drift=0.0, phase=0.3, length=3 * PERIOD, points=3000):
    time = np.linspace(0.0, length, points)
    return time, offset + drift * time + peak * np.sin(2 * np.pi * FREQUENCY * time + phase)


def test_known_amplitude_with_offset_and_drift():
    print("fitting a 2 mV tone on 0.6 V with a 100 V/s drift")
    time, value = record(2e-3, offset=0.6, drift=100.0)
    assert amplitude(time, value, FREQUENCY, PERIOD / 3) == pytest.approx(2e-3, rel=1e-4)


def test_doubled_amplitude_doubles():
    time, value = record(1e-3)
    single = amplitude(time, value, FREQUENCY, 0.0)
    assert amplitude(time, 2 * value, FREQUENCY, 0.0) == pytest.approx(2 * single, rel=1e-9)
    assert single == pytest.approx(1e-3, rel=1e-4)


def test_drift_alone_is_not_read_as_tone():
    print("fitting a 1 mV/period ramp with no tone")
    time, value = record(0.0, offset=0.3, drift=1e-3 / PERIOD)
    assert amplitude(time, value, FREQUENCY, 0.5 * PERIOD) < 1e-7


def test_uneven_steps_do_not_weight_the_fit():
    print("fitting a record whose steps crowd into one part of each period")
    coarse = np.linspace(0.0, 2 * PERIOD, 401)
    crowded = np.concatenate([np.linspace(k * PERIOD, k * PERIOD + 0.05 * PERIOD, 2000) for k in range(2)])
    time = np.unique(np.concatenate([coarse, crowded]))
    value = 1e-3 * np.sin(2 * np.pi * FREQUENCY * time) + 0.2
    assert amplitude(time, value, FREQUENCY, 0.0) == pytest.approx(1e-3, rel=1e-3)


def test_windows_pick_their_own_tone():
    time, small = record(1e-3, length=4 * PERIOD, points=4000)
    value = np.where(time < 2 * PERIOD, small, 5 * small)
    assert amplitude(time, value, FREQUENCY, 0.5 * PERIOD) == pytest.approx(1e-3, rel=1e-3)
    assert amplitude(time, value, FREQUENCY, 2 * PERIOD, periods=2) == pytest.approx(5e-3, rel=1e-3)


def test_wrong_frequency_is_not_mistaken_for_the_tone():
    time, value = record(1e-3, length=8 * PERIOD, points=8000)
    assert amplitude(time, value, 2 * FREQUENCY, 0.0, periods=4) < 1e-4


def test_window_outside_the_record_fails():
    time, value = record(1e-3, length=1.5 * PERIOD)
    with pytest.raises(ToneError, match="outside the record"):
        amplitude(time, value, FREQUENCY, PERIOD)
    with pytest.raises(ToneError, match="outside the record"):
        amplitude(time, value, FREQUENCY, -0.1 * PERIOD)


def test_part_of_a_period_fails():
    time, value = record(1e-3)
    with pytest.raises(ToneError, match="whole number"):
        amplitude(time, value, FREQUENCY, 0.0, periods=1.5)
    with pytest.raises(ToneError, match="whole number"):
        amplitude(time, value, FREQUENCY, 0.0, periods=0)


def test_sparse_records_fail():
    time, value = record(1e-3, points=40)
    with pytest.raises(ToneError, match="samples"):
        amplitude(time, value, FREQUENCY, 0.0)
    time, value = record(1e-3)
    keep = (time < 0.4 * PERIOD) | (time > 0.5 * PERIOD)
    with pytest.raises(ToneError, match="gap"):
        amplitude(time[keep], value[keep], FREQUENCY, 0.0)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(ToneError, match="cannot read"):
        read_columns(tmp_path / "absent.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1\n1e-6 nonsense\n")
    with pytest.raises(ToneError, match="cannot read"):
        read_columns(garbled, 2)
    narrow = tmp_path / "narrow.dat"
    narrow.write_text("0\n1e-6\n")
    with pytest.raises(ToneError, match="columns"):
        read_columns(narrow, 2)


def test_non_finite_or_unordered_record_fails():
    time, value = record(1e-3)
    value[10] = np.inf
    with pytest.raises(ToneError, match="not finite"):
        amplitude(time, value, FREQUENCY, 0.0)
    time, value = record(1e-3)
    time[[100, 101]] = time[[101, 100]]
    with pytest.raises(ToneError, match="monotonically"):
        amplitude(time, value, FREQUENCY, 0.0)
