"""Tests of the recovery bench's settling time, on synthetic records."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "recovery.py"
specification = importlib.util.spec_from_file_location("recovery", SCRIPT)
recovery = importlib.util.module_from_spec(specification)
specification.loader.exec_module(recovery)

RELEASE = 2e-6
FINAL = 0.55


def approach(tau, start=9.5e-6, overshoot=False, stop=40e-6):
    """Common mode that leaves AVSS, or twice its final value, at start and settles with tau."""
    time = np.linspace(0.0, stop, 40001)
    decay = np.where(time > start, np.exp(-(time - start) / tau), 1.0)
    return time, FINAL * (1 + decay) if overshoot else FINAL * (1 - decay)


def test_known_settling_time():
    print("settling with a 1 us time constant from 9.5 us")
    time, value = approach(1e-6)
    expected = 9.5e-6 + 1e-6 * math.log(1 / recovery.TOLERANCE) - RELEASE
    settled_after, settled = recovery.settling_time(time, value, FINAL, RELEASE)
    assert settled
    assert settled_after == pytest.approx(expected, abs=2e-9)


def test_doubled_time_constant_doubles_the_tail():
    single, _ = recovery.settling_time(*approach(1e-6), FINAL, RELEASE)
    double, _ = recovery.settling_time(*approach(2e-6), FINAL, RELEASE)
    assert double - (9.5e-6 - RELEASE) == pytest.approx(2 * (single - (9.5e-6 - RELEASE)), rel=1e-3)


def test_overshoot_counts_as_error():
    print("settling from 100% above the final value")
    under, _ = recovery.settling_time(*approach(1e-6), FINAL, RELEASE)
    over, settled = recovery.settling_time(*approach(1e-6, overshoot=True), FINAL, RELEASE)
    assert settled
    assert over == pytest.approx(under, abs=2e-9)


def test_dead_tail_is_not_settled():
    print("a tail that stays off against a live operating point")
    time = np.linspace(0.0, 40e-6, 4001)
    settled_after, settled = recovery.settling_time(time, np.zeros_like(time), FINAL, RELEASE)
    assert not settled
    assert settled_after == pytest.approx(38e-6)


def test_bad_operating_value_or_release_fails():
    time, value = approach(1e-6)
    with pytest.raises(recovery.RecoveryError, match="not positive"):
        recovery.settling_time(time, value, 0.0, RELEASE)
    with pytest.raises(recovery.RecoveryError, match="outside the record"):
        recovery.settling_time(time, value, FINAL, 50e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(recovery.RecoveryError, match="cannot read"):
        recovery.read_record(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.1\n1e-9 nonsense\n")
    with pytest.raises(recovery.RecoveryError, match="cannot read"):
        recovery.read_record(garbled)
    narrow = tmp_path / "narrow.dat"
    narrow.write_text("0\n1e-9\n2e-9\n")
    with pytest.raises(recovery.RecoveryError, match="columns"):
        recovery.read_record(narrow)
    unordered = tmp_path / "unordered.dat"
    unordered.write_text("0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(recovery.RecoveryError, match="monotonically"):
        recovery.read_record(unordered)
