"""Tests of the plot scripts' readers and measurements."""

import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from plot_calibration import VECTORS, code  # noqa: E402
from plot_common import CurveError, read_wrdata  # noqa: E402
from plot_gain import read_view  # noqa: E402
from plot_psrr import worst  # noqa: E402
from plot_response import bandwidth  # noqa: E402
from oroagc.dblin import SweepError  # noqa: E402


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as file:
        for index, point in enumerate(scale):
            file.write(" ".join(f"{point:.10e} {vector[index]:.10e}" for vector in vectors) + "\n")
    return path


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def one_pole(pole_hz, gain_db=20.0):
    frequency = np.logspace(2, 7, 101)
    gain = gain_db - 10 * np.log10(1 + (frequency / pole_hz) ** 2)
    return frequency, gain


# wrdata reader

def test_wrdata_reads_scale_and_vectors(tmp_path):
    scale = np.array([1.0, 2.0, 3.0])
    path = write_wrdata(tmp_path / "curve.txt", scale, scale * 2, scale * -1)
    read_scale, (first, second) = read_wrdata(path, 2)
    assert np.allclose(read_scale, scale)
    assert np.allclose(first, [2, 4, 6])
    assert np.allclose(second, [-1, -2, -3])


def test_wrdata_garbled_and_missing_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 2.0\n2.0 abc\n")
    with pytest.raises(CurveError, match="not a number"):
        read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1.0 2.0 1.0\n")
    with pytest.raises(CurveError, match="columns"):
        read_wrdata(short, 1)
    skewed = write_wrdata(tmp_path / "skewed.txt", [1.0, 2.0], [1.0, 1.0], [0.0, 0.0])
    text = skewed.read_text().replace("2.0000000000e+00 0.0", "2.5000000000e+00 0.0")
    skewed.write_text(text)
    with pytest.raises(CurveError, match="scale"):
        read_wrdata(skewed, 2)
    with pytest.raises(CurveError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", 1)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(CurveError, match="rows"):
        read_wrdata(empty, 1)


# bandwidth

def test_one_pole_bandwidth():
    print("one pole at 200 kHz")
    frequency, gain = one_pole(200e3)
    # 3 dB below the 1 kHz gain, a hair under the pole itself
    expected = 200e3 * np.sqrt(10 ** 0.3 * (1 + (1e3 / 200e3) ** 2) - 1)
    assert bandwidth(frequency, gain) == pytest.approx(expected, rel=5e-3)
    doubled = bandwidth(*one_pole(400e3))
    assert doubled == pytest.approx(2 * bandwidth(frequency, gain), rel=1e-2)


def test_bandwidth_without_a_fall_fails():
    frequency = np.logspace(2, 7, 51)
    with pytest.raises(CurveError, match="never falls"):
        bandwidth(frequency, np.full(51, 10.0))


# worst PSRR seed

def psrr_curve(at_1k):
    frequency = np.logspace(3, 5, 21)
    return frequency, at_1k - 10 * np.log10(frequency / 1e3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_seed_is_the_lowest_at_1k(order):
    values = {"a": 83.0, "b": 95.0}
    curves = {name: psrr_curve(values[name]) for name in order}
    name, lowest = worst(curves)
    assert name == "a"
    assert lowest == pytest.approx(83.0)


def test_worst_seed_of_nothing_or_nan_fails():
    with pytest.raises(CurveError):
        worst({})
    frequency, psrr = psrr_curve(80.0)
    psrr[0] = np.nan
    with pytest.raises(CurveError, match="not a number"):
        worst({"a": (frequency, psrr)})


# trim words as codes

def wave_with(levels, dvdd=1.8):
    wave = {name: np.array([0.0, dvdd if levels.get(name) else 0.0]) for name in VECTORS}
    wave["dvdd"] = np.array([dvdd, dvdd])
    return wave


def test_word_code_weights_its_bits():
    assert code(wave_with({"gtrim4": 1}), "gtrim")[-1] == 16
    assert code(wave_with({"gtrim0": 1}), "gtrim")[-1] == 1
    assert code(wave_with({"otrim4": 1, "otrim0": 1}), "otrim")[-1] == 17
    assert code(wave_with({"otrim4": 1, "otrim0": 1}), "gtrim")[-1] == 0


def test_word_code_switches_at_half_the_supply():
    wave = wave_with({})
    wave["gtrim1"] = np.array([0.8, 1.0])
    assert list(code(wave, "gtrim")) == [0, 2]


# gain plot with and without the model curves

def run_gain(tmp_path, *options):
    output = tmp_path / "gain.png"
    result = subprocess.run([sys.executable, "scripts/plot_gain.py", str(output), "--label", "case", *options],
                            cwd=ROOT, capture_output=True, text=True)
    return result, output


def test_model_file_gives_its_model_column():
    control, gain = read_view("model", CASES / "plot_model_curves.txt")
    assert control[0] == pytest.approx(-0.15)
    assert gain[0] == pytest.approx(-13.7)
    assert gain[-1] == pytest.approx(21.7)


def test_gain_plot_with_the_model_curve(tmp_path):
    print("drawing the case with its model curve")
    sweep = CASES / "ideal_sweep.txt"
    result, output = run_gain(tmp_path, "--schematic", f"tt={sweep}", "--extracted", f"tt={sweep}",
                              "--model", f"tt={CASES / 'plot_model_curves.txt'}")
    assert result.returncode == 0, result.stderr
    assert "tt model: range 35.40 dB, line error 0.000 dB" in result.stdout
    assert png_size(output) == (900, 600)


def test_gain_plot_needs_the_model_or_the_flag(tmp_path):
    sweep = CASES / "ideal_sweep.txt"
    result, output = run_gain(tmp_path, "--schematic", f"tt={sweep}", "--extracted", f"tt={sweep}")
    assert result.returncode != 0
    assert "no model curve" in result.stderr
    assert not output.exists()
    result, output = run_gain(tmp_path, "--schematic", f"tt={sweep}", "--extracted", f"tt={sweep}", "--no-model")
    assert result.returncode == 0, result.stderr
    assert png_size(output) == (900, 600)


def test_gain_plot_fails_on_a_garbled_or_two_column_model(tmp_path):
    sweep = CASES / "ideal_sweep.txt"
    result, _ = run_gain(tmp_path, "--schematic", f"tt={sweep}", "--extracted", f"tt={sweep}",
                         "--model", f"tt={sweep}")
    assert result.returncode != 0
    assert "expected 3 numbers" in result.stderr
    result, _ = run_gain(tmp_path, "--schematic", f"tt={CASES / 'garbled_sweep.txt'}", "--extracted", f"tt={sweep}",
                         "--no-model")
    assert result.returncode != 0
    with pytest.raises(SweepError):
        read_view("extracted", CASES / "no_such_sweep.txt")


# the other plots end to end

def test_response_psrr_and_calibration_plots(tmp_path):
    print("drawing the response, PSRR and calibration plots from synthetic curves")
    frequency, gain = one_pole(500e3)
    top = write_wrdata(tmp_path / "top.txt", frequency, gain, np.zeros_like(gain))
    bottom = write_wrdata(tmp_path / "bottom.txt", frequency, gain - 35, np.zeros_like(gain))
    result = subprocess.run([sys.executable, "scripts/plot_response.py", str(top), str(bottom),
                             str(tmp_path / "response.png"), "--label", "case"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "-3 dB at 49" in result.stdout
    assert png_size(tmp_path / "response.png") == (900, 600)

    samples = []
    for index, at_1k in enumerate((90.0, 70.0, 85.0), 1):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        samples.append(str(write_wrdata(folder / "psrr_curve.txt", *psrr_curve(at_1k))))
    result = subprocess.run([sys.executable, "scripts/plot_psrr.py", *samples, str(tmp_path / "psrr.png"),
                             "--label", "case"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "worst of 3 seeds: tt_sample_2, 70.0 dB" in result.stdout

    time = np.linspace(0, 20e-6, 5)
    levels = {name: np.zeros(5) for name in VECTORS}
    levels["dvdd"] = np.full(5, 1.8)
    levels["gtrim3"][2:] = 1.8
    levels["otrim4"][3:] = 1.8
    levels["otrim1"][3:] = 1.8
    wave = write_wrdata(tmp_path / "wave.txt", time, *(levels[name] for name in VECTORS))
    result = subprocess.run([sys.executable, "scripts/plot_calibration.py", str(wave), str(tmp_path / "cal.png"),
                             "--label", "case"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "final words: GTRIM 8, OTRIM 18" in result.stdout
