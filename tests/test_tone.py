"""Tests of the tone fit."""

import numpy as np
import pytest

from oroagc.tone import ToneError, amplitude, read_columns

FREQUENCY = 10e3


def record(peak, offset=0.0, phase=0.3, length=30e-6, points=400):
    time = np.linspace(0.0, length, points)
    return time, offset + peak * np.sin(2 * np.pi * FREQUENCY * time + phase)


def test_known_amplitude_with_offset():
    print("fitting a 2 mV tone on 0.6 V over 30 us")
    time, value = record(2e-3, offset=0.6)
    assert amplitude(time, value, FREQUENCY) == pytest.approx(2e-3, rel=1e-9)


def test_doubled_amplitude_doubles():
    time, value = record(1e-3)
    assert amplitude(time, 2 * value, FREQUENCY) == pytest.approx(2 * amplitude(time, value, FREQUENCY), rel=1e-9)


def test_window_picks_its_own_tone():
    time, small = record(1e-3, length=60e-6, points=800)
    value = np.where(time < 30e-6, small, 5 * small)
    assert amplitude(time, value, FREQUENCY, stop=29e-6) == pytest.approx(1e-3, rel=1e-6)
    assert amplitude(time, value, FREQUENCY, start=31e-6) == pytest.approx(5e-3, rel=1e-6)


def test_wrong_frequency_is_not_mistaken_for_the_tone():
    time, value = record(1e-3, length=200e-6, points=2000)
    assert amplitude(time, value, 2 * FREQUENCY) < 0.5e-3


def test_short_window_fails():
    time, value = record(1e-3, length=5e-6)
    with pytest.raises(ToneError, match="fifth"):
        amplitude(time, value, FREQUENCY)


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


def test_non_finite_value_fails():
    time, value = record(1e-3)
    value[10] = np.inf
    with pytest.raises(ToneError, match="not finite"):
        amplitude(time, value, FREQUENCY)
