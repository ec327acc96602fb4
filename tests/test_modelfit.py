"""Tests of the gain-path model's fits and figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from oroagc import modelfit
from oroagc.modelfit import FitError

CASES = Path(__file__).parent / "cases"
SPAN = (-0.15, 0.15)
THERMAL = 0.025


def test_thermal_voltage_at_room_temperature():
    assert modelfit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert modelfit.thermal_voltage(70.0) / modelfit.thermal_voltage(0.0) == pytest.approx(343.15 / 273.15)


def test_clamp_fit_finds_a_known_clamp():
    print("fitting a clamp of 0.25 V, sharpness 6, gain 0.99")
    offset = np.linspace(-0.4, 0.4, 41)
    control = modelfit.clamp(offset, 0.99, 0.25, 6.0)
    fit = modelfit.fit_clamp(offset, control)
    assert fit["gctl"] == pytest.approx(0.99, rel=1e-4)
    assert fit["vclamp"] == pytest.approx(0.25, rel=1e-3)
    assert fit["pclamp"] == pytest.approx(6.0, rel=1e-2)


def test_clamp_holds_the_control_below_its_level():
    assert modelfit.clamp(10.0, 1.0, 0.25, 8.0) == pytest.approx(0.25, rel=1e-6)
    assert modelfit.clamp(-10.0, 1.0, 0.25, 8.0) == pytest.approx(-0.25, rel=1e-6)
    assert modelfit.clamp(0.01, 1.0, 0.25, 8.0) == pytest.approx(0.01, rel=1e-6)


def test_quad_currents_follow_the_square_law_and_its_limits():
    iq, vov = 2e-6, 0.2
    a, b = modelfit.quad_currents([-0.1, 0.0, 0.1, 0.3, -0.3], iq, vov, 0.1, 0.3)
    assert a[:3] == pytest.approx([iq * 2.25 + 0.1 * iq, iq * 1.1, iq * 0.25 + 0.1 * iq])
    assert b[:3] == pytest.approx([iq * 0.25 + 0.3 * iq, iq * 1.3, iq * 2.25 + 0.3 * iq])
    # Past |u| = 1 one branch carries only its kIQ and the other 4 IQ u.
    assert a[3] == pytest.approx(0.1 * iq) and b[3] == pytest.approx(4 * iq * 1.5 + 0.3 * iq)
    assert b[4] == pytest.approx(0.3 * iq) and a[4] == pytest.approx(4 * iq * 1.5 + 0.1 * iq)


def test_quad_fit_finds_unequal_k_on_the_right_branches():
    print("fitting branch currents with kA = 0.15 and kB = 0.25")
    control = np.linspace(-0.15, 0.15, 21)
    a, b = modelfit.quad_currents(control, 2.4e-6, 0.19, 0.15, 0.25)
    fit = modelfit.fit_quad(control, a, b)
    assert fit["iq"] == pytest.approx(2.4e-6, rel=1e-5)
    assert fit["vov"] == pytest.approx(0.19, rel=1e-5)
    assert fit["ka"] == pytest.approx(0.15, abs=1e-5)
    assert fit["kb"] == pytest.approx(0.25, abs=1e-5)


def test_quad_fit_swaps_k_when_the_branches_swap():
    control = np.linspace(-0.15, 0.15, 21)
    a, b = modelfit.quad_currents(control, 2.4e-6, 0.19, 0.15, 0.25)
    fit = modelfit.fit_quad(-control, b, a)
    assert fit["ka"] == pytest.approx(0.25, abs=1e-5)
    assert fit["kb"] == pytest.approx(0.15, abs=1e-5)


def test_quad_fit_refuses_a_negative_current():
    control = np.linspace(-0.15, 0.15, 21)
    a, b = modelfit.quad_currents(control, 2.4e-6, 0.19, 0.15, 0.25)
    a[3] = -1e-9
    with pytest.raises(FitError, match="positive"):
        modelfit.fit_quad(control, a, b)


def test_divider_solves_the_triode_law():
    current_a = np.array([9e-6, 2.8e-6, 0.7e-6])
    current_b = np.array([0.7e-6, 2.8e-6, 9e-6])
    beta5, rdiv, delta, ratio = 5e-4, 2e5, 0.015, 0.36
    vgen = modelfit.divider_vgen(current_a, current_b, beta5, rdiv, delta, ratio)
    law = beta5 * ((rdiv * current_a + delta) * vgen + (ratio - 0.5) * vgen ** 2)
    assert law == pytest.approx(current_b, rel=1e-9)
    assert np.all(np.diff(vgen) > 0)


def test_divider_fit_finds_known_values():
    print("fitting the divider to VGEN from beta5 = 500 uA/V2, R = 90 kOhm, delta = 15 mV")
    control = np.linspace(-0.15, 0.15, 21)
    a, b = modelfit.quad_currents(control, 2.4e-6, 0.19, 0.2, 0.2)
    vgen = modelfit.divider_vgen(a, b, 5e-4, 9e4, 0.015, 0.36)
    fit = modelfit.fit_divider(a, b, vgen, 0.36)
    assert fit["beta5"] == pytest.approx(5e-4, rel=1e-5)
    assert fit["rdiv"] == pytest.approx(9e4, rel=1e-5)
    assert fit["delta"] == pytest.approx(0.015, rel=1e-4)


def test_tail_current_is_two_vgen_over_rs_under_its_limit():
    assert modelfit.tail_current(0.035, 35e3, 0.0, 1.0, 8.0) == pytest.approx(2e-6, rel=1e-9)
    assert modelfit.tail_current(0.0351, 35e3, 0.1e-3, 1.0, 8.0) == pytest.approx(2e-6, rel=1e-9)
    assert modelfit.tail_current(1.0, 35e3, 0.0, 13e-6, 8.0) == pytest.approx(13e-6, rel=1e-3)


def test_converter_fit_finds_known_values():
    print("fitting Rs = 34 kOhm, Vos = 60 uV and a 12 uA limit")
    vgen = np.geomspace(0.5e-3, 0.4, 40)
    tail = modelfit.tail_current(vgen, 34e3, 60e-6, 12e-6, 12.0)
    fit = modelfit.fit_converter(vgen, tail)
    assert fit["rs"] == pytest.approx(34e3, rel=1e-5)
    assert fit["vos"] == pytest.approx(60e-6, rel=1e-3)
    assert fit["ilim"] == pytest.approx(12e-6, rel=1e-4)
    assert fit["plim"] == pytest.approx(12.0, rel=1e-3)


def test_gain_core_gain_in_weak_inversion():
    gain = modelfit.gain_core_gain(5e-6, 160e3, 1.4, 0.0, 0.0, 0.0, THERMAL)
    assert gain == pytest.approx(5e-6 * 160e3 / (2 * 1.4 * THERMAL), rel=1e-12)
    # lambda puts 1 / (lambda Itail / 2) across RL
    loaded = modelfit.gain_core_gain(5e-6, 160e3, 1.4, 0.0, 0.0, 0.25, THERMAL)
    rout = 1 / (1 / 160e3 + 0.25 * 5e-6 / 2)
    assert loaded == pytest.approx(5e-6 * rout / (2 * 1.4 * THERMAL), rel=1e-12)


def test_gain_core_fit_finds_known_slope_factor():
    print("fitting n = 1.42 + 0.37 sqrt(I / 1 uA) - 0.05 I / 1 uA")
    tail = np.geomspace(0.08e-6, 10e-6, 40)
    gain = modelfit.gain_core_gain(tail, 160e3, 1.42, 0.37, -0.05, 0.2, THERMAL)
    fit = modelfit.fit_gain_core(tail, gain, 160e3, 0.2, THERMAL)
    assert fit["n"] == pytest.approx(1.42, rel=1e-5)
    assert fit["nsqrt"] == pytest.approx(0.37, rel=1e-4)
    assert fit["nlin"] == pytest.approx(-0.05, rel=1e-3)


def test_output_network_from_two_loads():
    rl, rout, cpair, tail = 160e3, 140e3, 0.2e-12, 9e-6
    poles = [1 / (2 * math.pi * rout * (load + cpair)) for load in (2e-12, 4e-12)]
    fit = modelfit.output_network(poles[0], poles[1], 2e-12, 4e-12, rl, tail)
    assert fit["rout"] == pytest.approx(rout, rel=1e-9)
    assert fit["cout"] == pytest.approx(cpair, rel=1e-6)
    assert 1 / (1 / rl + fit["lambda"] * tail / 2) == pytest.approx(rout, rel=1e-9)


def test_output_network_refuses_poles_in_the_wrong_order():
    with pytest.raises(FitError, match="lower pole"):
        modelfit.output_network(2.6e5, 5e5, 2e-12, 4e-12, 160e3, 9e-6)


@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3), (-0.3, 0.2), (0.2, -0.3)])
def test_largest_difference_finds_the_worst_end(first, second):
    control = np.linspace(-0.15, 0.15, 31)
    transistor = 100.0 * control
    model = transistor.copy()
    model[0] += first
    model[-1] += second
    error, where = modelfit.largest_difference(control, transistor, model, SPAN)
    assert error == pytest.approx(0.3, abs=1e-12)
    assert where == pytest.approx(-0.15 if abs(first) > abs(second) else 0.15)


def test_largest_difference_ignores_points_outside_the_span():
    control = np.linspace(-0.2, 0.2, 41)
    model = 100.0 * control
    model[0] += 5.0
    model[20] += 0.1
    error, where = modelfit.largest_difference(control, 100.0 * control, model, SPAN)
    assert error == pytest.approx(0.1, abs=1e-12) and where == pytest.approx(0.0, abs=1e-12)


def test_largest_difference_refuses_a_short_sweep():
    control = np.linspace(-0.1, 0.15, 26)
    with pytest.raises(FitError, match="not -0.15"):
        modelfit.largest_difference(control, control, control, SPAN)


def tone(third, second=0.0, frequency=1e3, periods=5, points=4000):
    time = np.linspace(0.0, periods / frequency, points)
    phase = 2 * np.pi * frequency * time
    return time, 0.05 * np.sin(phase) + second * 0.05 * np.cos(2 * phase) + third * 0.05 * np.sin(3 * phase + 0.4)


def test_thd_of_a_known_third_harmonic():
    print("a 1 kHz tone with 1 % third harmonic")
    time, value = tone(0.01)
    thd, fundamental = modelfit.thd_dbc(time, value, 1e3, 1e-3, 4)
    assert thd == pytest.approx(-40.0, abs=0.01)
    assert fundamental == pytest.approx(0.05, rel=1e-4)


def test_thd_doubles_with_the_harmonics_and_sums_them():
    time, value = tone(0.02)
    assert modelfit.thd_dbc(time, value, 1e3, 1e-3, 4)[0] == pytest.approx(-40.0 + 20 * math.log10(2), abs=0.01)
    time, value = tone(0.01, second=0.01)
    assert modelfit.thd_dbc(time, value, 1e3, 1e-3, 4)[0] == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.01)


def test_thd_refuses_a_window_past_the_record():
    time, value = tone(0.01, periods=3)
    with pytest.raises(FitError, match="window"):
        modelfit.thd_dbc(time, value, 1e3, 1e-3, 4)


def test_staircase_samples_fall_at_the_ends_of_the_holds():
    points, samples = modelfit.staircase([0.1, 0.2, 0.4], 2.0)
    assert samples == pytest.approx([2.0, 4.0, 6.0])
    assert points == [(0.0, 0.1), (2.0, 0.1), (2.5, 0.2), (4.0, 0.2), (4.5, 0.4), (6.0, 0.4)]
    time = np.array([0.0, 1.0, 2.0, 2.5, 4.0, 5.0, 6.0])
    value = np.interp(time, *zip(*points))
    (picked,) = modelfit.pick_samples(time, [value], samples, 1e-9)
    assert picked == pytest.approx([0.1, 0.2, 0.4])


def test_pick_samples_refuses_a_missing_time_point():
    with pytest.raises(FitError, match="no time point at 4"):
        modelfit.pick_samples([0.0, 2.0, 3.9, 6.0], [np.zeros(4)], [2.0, 4.0, 6.0], 1e-6)


def test_curves_file_reads_back(tmp_path):
    control = np.linspace(-0.15, 0.15, 7)
    path = tmp_path / "curves.txt"
    modelfit.write_curves(path, control, 100 * control, 100 * control + 0.1)
    assert path.read_text().splitlines()[0] == "# control offset (V), transistor gain (dB), model gain (dB)"
    read = modelfit.read_curves(path)
    assert read[0] == pytest.approx(control) and read[2] - read[1] == pytest.approx(0.1 * np.ones(7))


def test_curves_case_reads():
    control, transistor, model = modelfit.read_curves(CASES / "model_curves.txt")
    assert len(control) == 31 and control[0] == pytest.approx(-0.15) and control[-1] == pytest.approx(0.15)
    error, _ = modelfit.largest_difference(control, transistor, model, SPAN)
    assert error == pytest.approx(0.137, abs=1e-3)


@pytest.mark.parametrize("name, message", [("model_curves_garbled.txt", "not a number"),
                                           ("model_curves_no_header.txt", "header"),
                                           ("model_curves_truncated.txt", "at least"),
                                           ("missing.txt", "cannot read")])
def test_bad_curves_files_are_refused(name, message):
    with pytest.raises(FitError, match=message):
        modelfit.read_curves(CASES / name)
