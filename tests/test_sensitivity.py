"""Measurement functions of scripts/sensitivity.py on inputs with known answers."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sensitivity.py"
sys.path.insert(0, str(ROOT / "scripts"))

import sensitivity  # noqa: E402
from sensitivity import (RecordError, crossing, dbm, error_rate, eye_centre, eye_statistics,  # noqa: E402
                         noise_waveform, read_parameters)

STEP = 12.5e-12
COUNT = 2 ** 18
NYQUIST = 0.5 / STEP
SEED = 7


# Noise synthesis

def one_pole(freq, d0, corner):
    return d0 / np.sqrt(1 + (freq / corner) ** 2)


def one_pole_rms(d0, corner, low, high):
    return d0 * math.sqrt(corner * (math.atan(high / corner) - math.atan(low / corner)))


FREQ = np.logspace(4, math.log10(NYQUIST) + 0.01, 400)
RESOLUTION = 1 / (COUNT * STEP)


def test_white_noise_rms():
    noise = noise_waveform(FREQ, np.full(FREQ.size, 3e-9), STEP, COUNT, SEED)
    assert np.std(noise) == pytest.approx(3e-9 * math.sqrt(NYQUIST - RESOLUTION), rel=0.02)
    assert abs(np.mean(noise)) < 1e-3 * np.std(noise)


def test_shaped_noise_rms_and_spectrum():
    corner = 1e9
    noise = noise_waveform(FREQ, one_pole(FREQ, 5e-9, corner), STEP, COUNT, SEED)
    assert np.std(noise) == pytest.approx(one_pole_rms(5e-9, corner, RESOLUTION, NYQUIST), rel=0.02)
    # share of power below the corner
    power = np.abs(np.fft.rfft(noise)) ** 2
    bins = np.fft.rfftfreq(COUNT, STEP)
    share = power[bins <= corner].sum() / power.sum()
    expected = one_pole_rms(1, corner, RESOLUTION, corner) ** 2 / one_pole_rms(1, corner, RESOLUTION, NYQUIST) ** 2
    assert share == pytest.approx(expected, rel=0.03)


def test_band_limited_noise_is_the_low_part_of_the_whole():
    density = one_pole(FREQ, 5e-9, 1e9)
    whole = noise_waveform(FREQ, density, STEP, COUNT, SEED)
    band = noise_waveform(FREQ, density, STEP, COUNT, SEED, top=1.5e9)
    assert np.std(band) == pytest.approx(one_pole_rms(5e-9, 1e9, RESOLUTION, 1.5e9), rel=0.02)
    spectrum = np.fft.rfft(whole)
    spectrum[np.fft.rfftfreq(COUNT, STEP) > 1.5e9] = 0
    assert np.allclose(np.fft.irfft(spectrum, COUNT), band, atol=1e-6 * np.std(band))


def test_noise_is_seeded():
    density = np.full(FREQ.size, 1e-9)
    first = noise_waveform(FREQ, density, STEP, 4096, SEED)
    assert np.array_equal(first, noise_waveform(FREQ, density, STEP, 4096, SEED))
    assert not np.allclose(first, noise_waveform(FREQ, density, STEP, 4096, SEED + 1))


@pytest.mark.parametrize("freq, density, top", [
    (np.logspace(4, 10, 50), np.full(50, 1e-9), None),
    (FREQ, np.full(FREQ.size, -1e-9), None),
    (FREQ, np.full(FREQ.size, np.nan), None),
    (FREQ[::-1], np.full(FREQ.size, 1e-9), None),
    (FREQ, np.full(FREQ.size - 1, 1e-9), None),
    (FREQ, np.full(FREQ.size, 1e-9), 2 * NYQUIST),
])
def test_noise_rejects_bad_density(freq, density, top):
    with pytest.raises(ValueError):
        noise_waveform(freq, density, STEP, 4096, SEED, top)


# Eye statistics

PERIOD = 400e-12
SAMPLES = 16


def square_wave(bits, high, low, delay=0.0, noise=0.0, seed=SEED):
    """Bit levels on a grid of SAMPLES a bit, delayed; white noise on every grid point."""
    time = np.arange(bits.size * SAMPLES + 1) * PERIOD / SAMPLES
    index = np.clip(np.floor((time - delay) / PERIOD).astype(int), 0, bits.size - 1)
    voltage = np.where(bits[index] == 1, high, low).astype(float)
    voltage += noise * np.random.default_rng(seed).standard_normal(time.size)
    return time, voltage


BITS = np.tile(sensitivity.measure.prbs7(127), 32)


def test_eye_centre_follows_a_delay():
    time, voltage = square_wave(BITS, 1e-3, -1e-3, delay=100e-12)
    assert eye_centre(time, voltage, BITS, PERIOD, 0.0) == pytest.approx(100e-12, abs=PERIOD / 32)


def test_q_of_a_known_eye():
    sigma = 0.1e-3
    time, voltage = square_wave(BITS, 1.3e-3, 0.3e-3, noise=sigma)
    found = eye_statistics(time, voltage, BITS, PERIOD, 0.0, 0.0)
    assert found["mu1"] == pytest.approx(1.3e-3, abs=0.1 * sigma)
    assert found["mu0"] == pytest.approx(0.3e-3, abs=0.1 * sigma)
    assert found["sigma1"] == pytest.approx(sigma, rel=0.05)
    assert found["sigma0"] == pytest.approx(sigma, rel=0.05)
    assert found["q"] == pytest.approx(1e-3 / (2 * sigma), rel=0.05)
    assert found["error_rate"] == pytest.approx(error_rate(found["q"]), rel=1e-12)
    assert found["errors"] == 0
    assert found["compared"] == BITS.size - sensitivity.SKIP_BITS


def test_errors_counted_against_the_mean():
    time, voltage = square_wave(BITS, 1e-3, -1e-3, noise=0.05e-3)
    wrong = [40, 41, 300, 1000, 2500]
    for n in wrong:
        voltage[n * SAMPLES + SAMPLES // 2] *= -1
    found = eye_statistics(time, voltage, BITS, PERIOD, 0.0, 0.0)
    assert found["errors"] == len(wrong)


def test_inverted_eye_reads_as_closed():
    time, voltage = square_wave(BITS, 1e-3, -1e-3, noise=0.05e-3)
    found = eye_statistics(time, -voltage, BITS, PERIOD, 0.0, 0.0)
    assert found["q"] < 0
    assert found["errors"] == found["compared"]


def test_eye_without_spread_fails():
    time, voltage = square_wave(BITS, 1e-3, -1e-3)
    with pytest.raises(ValueError):
        eye_statistics(time, voltage, BITS, PERIOD, 0.0, 0.0)


def test_error_rate_at_q_of_6():
    assert error_rate(6.0) == pytest.approx(9.866e-10, rel=1e-3)
    assert error_rate(0.0) == pytest.approx(0.5)


def test_crossing_interpolates_and_reports_no_bracket():
    assert crossing([1.0, 2.0, 3.0], [4.0, 5.0, 7.0]) == pytest.approx(2.5)
    assert crossing([3.0, 1.0, 2.0], [7.0, 4.0, 5.0]) == pytest.approx(2.5)
    assert crossing([1.0, 2.0], [2.0, 3.0]) is None
    assert crossing([1.0, 2.0], [6.5, 8.0]) is None


def test_power_in_dbm():
    # 0.9 uA at 0.9 A/W is 1 uW
    assert dbm(0.9e-6) == pytest.approx(-30.0, abs=1e-9)


# Parameter files

def test_nominal_parameter_file():
    parameters = read_parameters((CASES / "model_parameters_nominal.txt").read_text(), "nominal")
    assert parameters == pytest.approx({
        "a0": 20.0, "ro": 5e3, "cout": 30e-15, "cin": 60e-15, "rf": 1536.0, "cf": 7e-15, "cpd": 250e-15,
        "vdark": 0.66, "in_density": 4e-12, "en_density": 1.2e-9, "lbond": 2e-9, "qbond": 30.0, "fq": 1.5e9,
    }, rel=1e-12)


def test_garbled_parameter_file_fails():
    with pytest.raises(RecordError, match="cin_ff"):
        read_parameters((CASES / "model_parameters_garbled.txt").read_text(), "garbled")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("rf_ohm = 1536\n", ""),
    lambda text: text + "rf_ohm = 1600\n",
    lambda text: text.replace("rf_ohm = 1536", "rf_ohm = nan"),
    lambda text: text.replace("cf_ff = 7", "cf_ff = -7"),
    lambda text: text.replace("a0 = 20", "a0 20"),
])
def test_damaged_parameter_file_fails(change):
    with pytest.raises(RecordError):
        read_parameters(change((CASES / "model_parameters_nominal.txt").read_text()), "damaged")


def test_bench_log_passes_over_other_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nbw_error_pct = 3.1\n"
    text += (CASES / "model_parameters_nominal.txt").read_text()
    assert read_parameters(text, "log", strict=False)["rf"] == pytest.approx(1536.0)
    with pytest.raises(RecordError):
        read_parameters(text, "log")


def test_script_fails_on_garbled_parameters(tmp_path):
    out = tmp_path / "sensitivity.rst"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--parameters", f"tt={CASES / 'model_parameters_garbled.txt'}",
         "--work", str(tmp_path / "work"), "--out", str(out), "--eye", str(tmp_path / "eye.png")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "FAILED tt" in result.stderr
    assert "cin_ff" in out.read_text()
