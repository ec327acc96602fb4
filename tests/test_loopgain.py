"""Tests of the loop-margin extractor and the converter loop's post script."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from oroagc.loopgain import LoopCurveError, margins, read_curve

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "loop_post.py"
specification = importlib.util.spec_from_file_location("loop_post", SCRIPT)
loop_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(loop_post)

FREQUENCY = np.logspace(0, 8, 161)


def three_poles(frequency, gain, poles):
    s = 1j * np.asarray(frequency)
    response = gain * np.ones_like(s)
    for pole in poles:
        response = response / (1 + s / pole)
    return response


def exact_margins(gain, poles):
    """Phase margin and gain margin of gain/((1+s/p1)(1+s/p2)(1+s/p3)), found by root search."""
    magnitude = lambda f: abs(three_poles(f, gain, poles))
    phase = lambda f: -sum(math.degrees(math.atan(f / pole)) for pole in poles)
    unity = brentq(lambda f: magnitude(f) - 1, 1, 1e8)
    crossover = brentq(lambda f: phase(f) + 180, 1, 1e8)
    return 180 + phase(unity), -20 * math.log10(magnitude(crossover))


def write_curve(path, frequency, loop_gain, backoff=0.0):
    lines = [" frequency loop_re loop_im backoff_v"]
    lines += [f" {f:.10e} {value.real:.10e} {value.imag:.10e} {backoff:.10e}" for f, value in zip(frequency, loop_gain)]
    path.write_text("\n".join(lines) + "\n")


def synthetic(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def test_three_pole_loop_has_its_known_margins():
    print("three-pole loop against a root search")
    poles = (10.0, 2e5, 1e6)
    expected_phase, expected_gain = exact_margins(3e4, poles)
    result = margins(FREQUENCY, three_poles(FREQUENCY, 3e4, poles))
    assert result.phase_margin_deg == pytest.approx(expected_phase, abs=0.3)
    assert result.gain_margin_db == pytest.approx(expected_gain, abs=0.05)
    assert result.crossover_found
    assert result.dc_gain_db == pytest.approx(20 * math.log10(abs(three_poles(1.0, 3e4, poles))), abs=0.01)


def test_doubled_loop_gain_loses_six_db():
    poles = (10.0, 2e5, 1e6)
    single = margins(FREQUENCY, three_poles(FREQUENCY, 3e4, poles))
    double = margins(FREQUENCY, three_poles(FREQUENCY, 6e4, poles))
    assert single.gain_margin_db - double.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert double.phase_margin_deg < single.phase_margin_deg - 5


def test_plateau_above_unity_fails_at_the_last_crossing():
    print("a plateau above unity that ends past -180 degrees")
    s = 1j * FREQUENCY
    loop_gain = 1e4 * (1 + s / 1e3) / ((1 + s / 10) * (1 + s / 1e6) ** 3)
    result = margins(FREQUENCY, loop_gain)
    assert result.first_unity_hz == pytest.approx(result.last_unity_hz)
    assert result.last_unity_hz == pytest.approx(4.6e6, rel=0.05)
    assert result.phase_margin_deg < -40
    assert result.gain_margin_db == pytest.approx(-20 * math.log10(100 / 8), abs=0.3)


def test_a_gain_that_returns_above_unity_is_judged_at_its_last_crossing():
    print("a resonance that lifts the loop gain above unity after its first crossing")
    frequency = np.logspace(0, 8, 641)
    s = 1j * frequency
    resonance = 1 / (1 + s / (10 * 5e6) + (s / 5e6) ** 2)
    loop_gain = 1e5 / (1 + s / 10) * resonance
    result = margins(frequency, loop_gain)
    assert result.first_unity_hz == pytest.approx(1e6, rel=0.05)
    assert result.last_unity_hz > 5e6
    assert result.phase_margin_deg < 0
    assert result.gain_margin_db == pytest.approx(-20 * math.log10(2.0), abs=0.2)


@pytest.mark.parametrize("first, second", [(-4.0, -12.0), (-12.0, -4.0)])
def test_the_worst_of_two_phase_crossovers_is_kept(first, second):
    # The phase passes -180 degrees on both flanks of a dip near 1 MHz and of
    # another near 10 MHz, where the loop gain is held at first and second dB.
    log_f = np.log10(FREQUENCY)
    phase = -np.degrees(np.arctan(FREQUENCY / 10)) - 100 * np.exp(-((log_f - 6) / 0.3) ** 2) \
        - 100 * np.exp(-((log_f - 7) / 0.3) ** 2)
    gain_db = np.interp(log_f, [0, 5, 5.8, 6.2, 6.5, 6.8, 7.2, 8], [60, 10, first, first, -20, second, second, -40])
    result = margins(FREQUENCY, synthetic(gain_db, phase))
    assert result.gain_margin_db == pytest.approx(4.0, abs=0.3)


def test_phase_short_of_crossover_gives_a_bound():
    result = margins(FREQUENCY, three_poles(FREQUENCY, 1e4, (10.0, 1e9)))
    assert not result.crossover_found
    assert result.gain_margin_db == pytest.approx(-20 * math.log10(abs(three_poles(1e8, 1e4, (10.0, 1e9)))), abs=1e-6)


@pytest.mark.parametrize("name, loop_gain, message", [
    ("positive feedback", -three_poles(FREQUENCY, 3e4, (10.0, 2e5)), "phase starts"),
    ("no gain", three_poles(FREQUENCY, 0.5, (10.0,)), "below unity"),
    ("never falls", 1e3 * np.ones(len(FREQUENCY), dtype=complex), "stays above unity"),
])
def test_a_loop_that_cannot_be_judged_fails(name, loop_gain, message):
    print(f"refusing a loop with {name}")
    with pytest.raises(LoopCurveError, match=message):
        margins(FREQUENCY, loop_gain)


def test_short_or_unordered_curves_fail():
    loop_gain = three_poles(FREQUENCY, 3e4, (10.0, 2e5, 1e6))
    with pytest.raises(LoopCurveError, match="points"):
        margins(FREQUENCY[:10], loop_gain[:10])
    with pytest.raises(LoopCurveError, match="rising"):
        margins(FREQUENCY[::-1], loop_gain[::-1])
    spoiled = loop_gain.copy()
    spoiled[40] = np.nan
    with pytest.raises(LoopCurveError, match="finite"):
        margins(FREQUENCY, spoiled)


def test_curve_file_round_trip(tmp_path):
    print("reading a curve written in ngspice's wrdata layout")
    loop_gain = three_poles(FREQUENCY, 3e4, (10.0, 2e5, 1e6))
    write_curve(tmp_path / "loop_top.txt", FREQUENCY, loop_gain, backoff=0.005)
    frequency, read_gain, backoff = read_curve(tmp_path / "loop_top.txt")
    assert np.allclose(frequency, FREQUENCY, rtol=1e-9)
    assert np.allclose(read_gain, loop_gain, rtol=1e-9)
    assert backoff == pytest.approx(0.005)


def test_garbled_missing_or_mixed_files_fail(tmp_path):
    print("refusing a garbled, a missing and a mixed back-off curve")
    with pytest.raises(LoopCurveError, match="not a number|expected 4"):
        read_curve(CASES / "loop_garbled.txt")
    with pytest.raises(LoopCurveError, match="cannot read"):
        read_curve(tmp_path / "absent.txt")
    (tmp_path / "headless.txt").write_text(" 1.0 2.0 0.0 0.0\n")
    with pytest.raises(LoopCurveError, match="first line"):
        read_curve(tmp_path / "headless.txt")
    path = tmp_path / "mixed.txt"
    write_curve(path, FREQUENCY, three_poles(FREQUENCY, 3e4, (10.0, 2e5, 1e6)))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " 5.0000000000e-03"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopCurveError, match="back-off"):
        read_curve(path)


@pytest.mark.parametrize("top_gain", [1e4, 1e5])
def test_post_prints_the_worse_end(tmp_path, monkeypatch, capsys, top_gain):
    print(f"post script with the top end at a loop gain of {top_gain:g}")
    poles = (10.0, 2e5, 1e6)
    write_curve(tmp_path / "loop_bottom.txt", FREQUENCY, three_poles(FREQUENCY, 3e4, poles))
    write_curve(tmp_path / "loop_top.txt", FREQUENCY, three_poles(FREQUENCY, top_gain, poles), backoff=0.005)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_post.main(["loop_bottom.txt", "loop_top.txt"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    ends = {end: float(figures[f"pm_{end}_deg"]) for end in ("bottom", "top")}
    assert float(figures["pm_deg"]) == pytest.approx(min(ends.values()), abs=0.01)
    gains = {end: float(figures[f"gm_{end}_db"]) for end in ("bottom", "top")}
    assert float(figures["gm_db"]) == pytest.approx(min(gains.values()), abs=0.01)
    worse = "top" if top_gain > 3e4 else "bottom"
    assert min(ends, key=ends.get) == worse


def test_post_fails_on_a_missing_curve(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_curve(tmp_path / "loop_top.txt", FREQUENCY, three_poles(FREQUENCY, 3e4, (10.0, 2e5, 1e6)))
    with pytest.raises(LoopCurveError, match="cannot read"):
        loop_post.main(["loop_bottom.txt", "loop_top.txt"])
    with pytest.raises(LoopCurveError, match="no curve"):
        loop_post.main([])
