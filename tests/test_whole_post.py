"""Tests of the whole bench's gain figures, on synthetic records."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "whole_post.py"
FREQUENCY = 20e3
STEP = 110e-6
DONE_AT = 9.5e-6


def write_record(folder, bottom_peak, top_peak, stop=170e-6, done_level=1.8):
    """whole.dat as wrdata writes it: time, output, time, DONE."""
    time = np.arange(0.0, stop, 20e-9)
    peak = np.where(time < STEP, bottom_peak, top_peak)
    # An offset and a slow drift, which the fit must not read as tone
    drift = 5e-3 + 10.0 * time
    output = drift + peak * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    done = np.where(time > DONE_AT, done_level, 0.0)
    np.savetxt(folder / "whole.dat", np.column_stack([time, output, time, done]))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_known_gains(tmp_path):
    print("fitting -10 dB at the bottom and 23 dB at the top of the span")
    write_record(tmp_path, 1e-3 * 10 ** (-10 / 20), 1e-3 * 10 ** (23 / 20))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_bottom_db"] == pytest.approx(-10.0, abs=0.01)
    assert figures["gain_top_db"] == pytest.approx(23.0, abs=0.01)
    assert figures["gain_span_db"] == pytest.approx(33.0, abs=0.02)


def test_doubled_top_adds_six_db(tmp_path):
    write_record(tmp_path, 1e-3, 20e-3)
    _, figures = run(tmp_path)
    assert figures["gain_top_db"] == pytest.approx(20 * np.log10(20), abs=0.01)
    assert figures["gain_span_db"] == pytest.approx(20 * np.log10(20), abs=0.02)


def test_short_record_fails(tmp_path):
    print("cutting the record before the end of the top window")
    write_record(tmp_path, 1e-3, 10e-3, stop=160e-6)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "outside the record" in result.stderr
    assert "gain_span_db" not in figures


def test_calibration_that_never_ends_fails(tmp_path):
    write_record(tmp_path, 1e-3, 10e-3, done_level=0.0)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "DONE" in result.stderr


def test_missing_and_garbled_records_fail(tmp_path):
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    (tmp_path / "whole.dat").write_text("0 0 0 0\n1e-9 nan? 1e-9 0\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
