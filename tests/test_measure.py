import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tia.measure import (bandwidth, eye, input_noise, integrated_noise, loop_gain_tian, low_corner,
                         magnitude_at, midband, peaking_db, phase_margin, prbs7, to_dbohm)
from tools import ngspice
from tia.readout import check_log, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# Fixtures

def two_pole(freq, r0, f0, q):
    ratio = freq / f0
    return np.abs(r0 / (1 - ratio ** 2 + 1j * ratio / q))


def first_fall(function, level, low, high):
    # bisection in log f on a bracket that holds exactly one crossing
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) >= level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


FREQ = np.logspace(5, 11, 601)
R0 = 1500.0


# Midband

def test_midband_interpolates_in_log_frequency():
    assert midband([1e6, 1e8], [100.0, 300.0], f_mid=1e7) == pytest.approx(200.0, rel=1e-12)
    assert midband([1e6, 1e8], [300.0, 100.0], f_mid=1e7) == pytest.approx(200.0, rel=1e-12)
    assert midband([1e6, 1e9], [100.0, 400.0], f_mid=1e8) == pytest.approx(300.0, rel=1e-12)


def test_midband_of_two_pole_response():
    # a 2 GHz Butterworth response is 3e-6 below R0 at 100 MHz
    assert midband(FREQ, two_pole(FREQ, R0, 2e9, 1 / math.sqrt(2))) == pytest.approx(R0, rel=1e-5)


def test_midband_is_read_at_100_mhz():
    freq = [1e6, 1e7, 1e8, 1e9]
    assert midband(freq, [1527.0, 1521.0, 1515.0, 1700.0]) == 1515.0


@pytest.mark.parametrize("freq, magnitude, f_mid", [
    ([1e7, 1e8], [1.0, 1.0], 1e6),
    ([1e5, 1e6], [1.0, 1.0], 1e7),
    ([1e6, 1e8, 1e7], [1.0, 1.0, 1.0], 1e7),
    ([1e6, 1e6, 1e8], [1.0, 1.0, 1.0], 1e7),
    ([1e6, 1e8], [1.0, float("nan")], 1e7),
    ([1e6, 1e8], [1.0], 1e7),
    ([], [], 1e7),
    ([[1e6, 1e8]], [[1.0, 1.0]], 1e7),
    ([-1e6, 1e8], [1.0, 1.0], 1e7),
    ([1e6, 1e8], [1.0, -1.0], 1e7),
    ([1e6, 1e8], [1.0, 1.0], float("nan")),
])
def test_midband_rejects_bad_data(freq, magnitude, f_mid):
    with pytest.raises(ValueError):
        midband(freq, magnitude, f_mid)


def test_magnitude_at_interpolates_and_rejects_points_outside():
    freq = [1e5, 1e7, 1e9]
    assert magnitude_at(freq, [1500.0, 1520.0, 1800.0], 1e6) == pytest.approx(1510.0, rel=1e-12)
    assert magnitude_at(freq, [1500.0, 1520.0, 1800.0], 1e5) == 1500.0
    for frequency in (1e4, 2e9, float("nan")):
        with pytest.raises(ValueError):
            magnitude_at(freq, [1500.0, 1520.0, 1800.0], frequency)


# Bandwidth

def test_bandwidth_of_butterworth_is_its_pole_frequency():
    magnitude = two_pole(FREQ, R0, 2e9, 1 / math.sqrt(2))
    assert bandwidth(FREQ, magnitude, R0) == pytest.approx(2e9, rel=2e-3)


def test_bandwidth_of_peaked_two_pole():
    q = 1.0
    a = 1 - 1 / (2 * q ** 2)
    expected = 2e9 * math.sqrt(a + math.sqrt(a ** 2 + 1))
    magnitude = two_pole(FREQ, R0, 2e9, q)
    assert bandwidth(FREQ, magnitude, R0) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_interpolates_in_log_frequency_and_db():
    freq = [1e7, 1e9, 1e10]
    magnitude = [1.0, 1.0, 10 ** (-13 / 20)]
    expected = 1e9 * 10 ** (20 * math.log10(math.sqrt(2)) / 13)
    assert bandwidth(freq, magnitude, 1.0) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_takes_first_fall_when_magnitude_rises_again():
    def response(f):
        return R0 / math.sqrt(1 + (f / 1e9) ** 2) * (1 + (f / 5e9) ** 2)

    magnitude = np.array([response(f) for f in FREQ])
    assert magnitude[-1] > R0
    expected = first_fall(response, R0 / math.sqrt(2), 1e7, 3e9)
    assert bandwidth(FREQ, magnitude, R0) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("depths", [(-6.0, -12.0), (-12.0, -6.0)])
def test_bandwidth_takes_first_of_two_dips(depths):
    freq = np.array([1e6, 1e7, 1e8, 1e9, 2e9, 4e9, 8e9, 1e10])
    levels = np.array([0.0, 0.0, 0.0, depths[0], 0.0, depths[1], 0.0, 0.0])
    expected = 1e8 * 10 ** (20 * math.log10(math.sqrt(2)) / -depths[0])
    assert bandwidth(freq, R0 * 10 ** (levels / 20), R0) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_fails_when_magnitude_never_falls():
    with pytest.raises(ValueError, match="does not fall"):
        bandwidth(FREQ, np.full(FREQ.size, R0), R0)


def test_bandwidth_fails_when_midband_is_already_low():
    with pytest.raises(ValueError, match="already"):
        bandwidth(FREQ, np.full(FREQ.size, R0), 2 * R0)


def test_bandwidth_rejects_bad_midband_value():
    magnitude = two_pole(FREQ, R0, 2e9, 1 / math.sqrt(2))
    for value in (0.0, -R0, float("nan")):
        with pytest.raises(ValueError):
            bandwidth(FREQ, magnitude, value)


# Low-frequency corner

LOW_FREQ = np.logspace(2, 10, 801)


def high_pass(freq, r0, corner, order=1):
    ratio = freq / corner
    return np.abs(r0 * (1j * ratio / (1 + 1j * ratio)) ** order)


def test_low_corner_of_first_order_high_pass_is_its_pole():
    magnitude = high_pass(LOW_FREQ, R0, 80e3)
    assert low_corner(LOW_FREQ, magnitude, R0) == pytest.approx(80e3, rel=2e-3)


def test_low_corner_tells_a_factor_of_two():
    magnitude = high_pass(LOW_FREQ, R0, 160e3)
    assert low_corner(LOW_FREQ, magnitude, R0) == pytest.approx(160e3, rel=2e-3)


def test_low_corner_of_second_order_high_pass():
    expected = 80e3 / math.sqrt(math.sqrt(2) - 1)
    magnitude = high_pass(LOW_FREQ, R0, 80e3, order=2)
    assert low_corner(LOW_FREQ, magnitude, R0) == pytest.approx(expected, rel=2e-3)


def test_low_corner_takes_the_fall_nearest_midband():
    # band-pass with a dip at 1 MHz: the corner is the dip's edge, not the 10 kHz roll-off
    freq = np.array([1e3, 1e4, 1e5, 1e6, 2e6, 4e6, 1e7])
    levels = np.array([-20.0, 0.0, 0.0, -6.0, 0.0, 0.0, 0.0])
    expected = 2e6 * (1e6 / 2e6) ** ((20 * math.log10(math.sqrt(2))) / 6)
    assert low_corner(freq, R0 * 10 ** (levels / 20), R0, f_mid=1e7) == pytest.approx(expected, rel=1e-9)


def test_low_corner_ignores_the_high_frequency_roll_off():
    magnitude = high_pass(LOW_FREQ, R0, 80e3) * two_pole(LOW_FREQ, 1.0, 2e6, 1 / math.sqrt(2))
    corner = low_corner(LOW_FREQ, magnitude, R0, f_mid=300e3)
    assert corner < 300e3
    assert bandwidth(LOW_FREQ, magnitude, R0, f_mid=300e3) > 300e3


def test_low_corner_fails_when_magnitude_never_falls():
    with pytest.raises(ValueError, match="does not fall"):
        low_corner(LOW_FREQ, np.full(LOW_FREQ.size, R0), R0)


def test_low_corner_fails_when_midband_is_already_low():
    with pytest.raises(ValueError, match="already"):
        low_corner(LOW_FREQ, high_pass(LOW_FREQ, R0, 80e3), 2 * R0)


@pytest.mark.parametrize("freq, magnitude", [
    ([1e3, 1e7, 1e5], [1.0, 1.0, 1.0]),
    ([1e3, 1e5, 1e7], [1.0, float("nan"), 1.0]),
    ([1e3, 1e5], [1.0]),
])
def test_low_corner_rejects_bad_data(freq, magnitude):
    with pytest.raises(ValueError):
        low_corner(freq, magnitude, 1.0, f_mid=5e4)


# Peaking

def test_peaking_of_two_pole_from_its_q():
    q = 1.0
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2)))
    magnitude = two_pole(FREQ, R0, 2e9, q)
    assert peaking_db(FREQ, magnitude, R0) == pytest.approx(expected, abs=0.01)


def test_peaking_is_never_below_zero():
    magnitude = two_pole(FREQ, R0, 2e9, 0.5)
    assert peaking_db(FREQ, magnitude, R0) == 0.0


def bumps(heights, centres):
    levels = np.zeros(FREQ.size)
    for height, centre in zip(heights, centres):
        levels += height * np.exp(-((np.log10(FREQ) - math.log10(centre)) / 0.05) ** 2)
    return R0 * 10 ** (levels / 20)


@pytest.mark.parametrize("heights", [(2.0, 1.0), (1.0, 2.0)])
def test_peaking_takes_the_larger_of_two_peaks(heights):
    magnitude = bumps(heights, (1e8, 1e9))
    assert peaking_db(FREQ, magnitude, R0) == pytest.approx(2.0, abs=1e-6)


def test_peaking_ignores_rise_below_midband_frequency():
    magnitude = bumps((6.0, 1.0), (1e6, 1e9))
    assert peaking_db(FREQ, magnitude, R0) == pytest.approx(1.0, abs=1e-6)


def test_to_dbohm():
    assert to_dbohm(1000.0) == pytest.approx(60.0, abs=1e-12)
    assert to_dbohm(1500.0) == pytest.approx(63.5218, abs=1e-4)
    assert np.allclose(to_dbohm([10.0, 100.0]), [20.0, 40.0])
    for value in (0.0, -1000.0, float("nan"), [10.0, -1.0]):
        with pytest.raises(ValueError):
            to_dbohm(value)


# Noise

def test_integrated_noise_of_white_density():
    freq = np.logspace(4, 10, 61)
    density = np.full(freq.size, 3e-9)
    expected = 3e-9 * math.sqrt(1.5e9 - 1e5)
    assert integrated_noise(freq, density, 1e5, 1.5e9) == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_of_rising_density():
    freq = np.logspace(4, 10, 601)
    density = np.sqrt(1e-26 * freq)
    expected = math.sqrt(1e-26 * (1.5e9 ** 2 - 2e5 ** 2) / 2)
    assert integrated_noise(freq, density, 2e5, 1.5e9) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_interpolates_band_edges():
    freq = [1e3, 1e5, 1e7]
    density = [1.0, 1.0, 3.0]
    power_at_edge = 1 + 8 * 0.5
    expected = math.sqrt((1e5 - 1e4) * 1.0 + (1e6 - 1e5) * (1 + power_at_edge) / 2)
    assert integrated_noise(freq, density, 1e4, 1e6) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("f_low, f_high", [(1.5e9, 1e5), (1e5, 1e5), (1e3, 1.5e9), (1e5, 1e11)])
def test_integrated_noise_rejects_bad_band(f_low, f_high):
    freq = np.logspace(4, 10, 61)
    with pytest.raises(ValueError):
        integrated_noise(freq, np.full(freq.size, 1e-9), f_low, f_high)


def test_integrated_noise_rejects_bad_density():
    freq = np.logspace(4, 10, 61)
    density = np.full(freq.size, 1e-9)
    density[10] = float("nan")
    with pytest.raises(ValueError):
        integrated_noise(freq, density, 1e5, 1e9)
    density[10] = -1e-9
    with pytest.raises(ValueError):
        integrated_noise(freq, density, 1e5, 1e9)
    with pytest.raises(ValueError):
        integrated_noise(freq, density[:-1], 1e5, 1e9)


def test_input_noise_refers_output_noise_to_input():
    freq = np.logspace(4, 10, 61)
    output_density = np.full(freq.size, R0 * 5e-12)
    expected = 5e-12 * math.sqrt(1.5e9 - 1e5)
    assert input_noise(freq, output_density, R0) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        input_noise(freq, output_density, -R0)


# PRBS7

def test_prbs7_follows_its_recurrence():
    bits = prbs7(400)
    for n in range(7, bits.size):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]


def test_prbs7_from_all_ones():
    bits = prbs7(14)
    assert bits.tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_period_and_balance():
    bits = prbs7(254, state=0x35)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs7_longest_runs():
    period = prbs7(127 * 2)
    text = "".join(map(str, period))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


@pytest.mark.parametrize("count, state", [(10, 0), (10, 0x80), (-1, 0x7F), (10.0, 0x7F), (10, "x")])
def test_prbs7_rejects_bad_arguments(count, state):
    with pytest.raises(ValueError):
        prbs7(count, state)


# Eye

PERIOD = 400e-12
START = 1e-9


def nrz(levels, latency, rise=0.2 * PERIOD, tail=0.5 * PERIOD, seed=7):
    # bit k at its level over its delayed window, linear ramps centred on the edges
    corner_time, corner_level = [0.0], [levels[0]]
    for k, level in enumerate(levels):
        corner_time += [START + latency + k * PERIOD + rise / 2, START + latency + (k + 1) * PERIOD - rise / 2]
        corner_level += [level, level]
    stop = START + latency + len(levels) * PERIOD + tail
    corner_time.append(stop)
    corner_level.append(levels[-1])
    random = np.random.default_rng(seed).uniform(0, stop, 20 * len(levels))
    time = np.unique(np.concatenate((corner_time, random)))
    return time, np.interp(time, corner_time, corner_level)


def levels_of(bits, weak=None):
    levels = np.asarray(bits, dtype=float)
    for position, level in (weak or {}).items():
        levels[position] = level
    return levels


def test_eye_of_ideal_square_wave():
    bits = prbs7(100)
    time, voltage = nrz(levels_of(bits), latency=1.3 * PERIOD)
    result = eye(time, voltage, PERIOD, bits, START)
    assert result["eye_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["errors"] == 0
    assert result["compared"] == 92
    assert result["latency"] == pytest.approx(1.3 * PERIOD, abs=PERIOD / 64)


@pytest.mark.parametrize("latency", [0.0, 0.45 * PERIOD, 2.7 * PERIOD])
def test_eye_latency(latency):
    bits = prbs7(100)
    time, voltage = nrz(levels_of(bits), latency, rise=0.6 * PERIOD)
    result = eye(time, voltage, PERIOD, bits, START)
    assert result["latency"] == pytest.approx(latency, abs=PERIOD / 64)
    assert result["eye_pct"] == pytest.approx(100.0, abs=1e-6)


BITS = prbs7(100)
ONES = np.nonzero(BITS[8:-1] == 1)[0] + 8
ZEROS = np.nonzero(BITS[8:-1] == 0)[0] + 8
# lone bits: edge ramps take them towards the other level, so the eye is widest where they are flat
LONE_ONES = [k for k in ONES if BITS[k - 1] == BITS[k + 1] == 0]
LONE_ZEROS = [k for k in ZEROS if BITS[k - 1] == BITS[k + 1] == 1]


@pytest.mark.parametrize("weak", [
    {LONE_ONES[1]: 0.7, LONE_ONES[-2]: 0.85, LONE_ZEROS[1]: 0.1, LONE_ZEROS[-2]: 0.2},
    {LONE_ONES[1]: 0.85, LONE_ONES[-2]: 0.7, LONE_ZEROS[1]: 0.2, LONE_ZEROS[-2]: 0.1},
])
def test_eye_opening_takes_lowest_one_and_highest_zero(weak):
    levels = levels_of(BITS, weak)
    time, voltage = nrz(levels, latency=0.8 * PERIOD)
    result = eye(time, voltage, PERIOD, BITS, START)
    step = levels[8:][BITS[8:] == 1].mean() - levels[8:][BITS[8:] == 0].mean()
    assert result["eye_pct"] == pytest.approx(100 * (0.7 - 0.2) / step, abs=1e-6)
    assert result["errors"] == 0
    assert result["latency"] == pytest.approx(0.8 * PERIOD, abs=PERIOD / 64)


def test_eye_of_first_order_response():
    bits = prbs7(100)
    tau = 0.4 * PERIOD
    decay = math.exp(-PERIOD / tau)
    time = np.linspace(0, START + 101 * PERIOD, 101 * 200 + int(START / PERIOD * 200) + 1)
    voltage = np.zeros(time.size)
    level = 0.0
    ends = []
    for k, bit in enumerate(bits):
        inside = (time >= START + k * PERIOD) & (time <= START + (k + 1) * PERIOD)
        voltage[inside] = bit + (level - bit) * np.exp(-(time[inside] - START - k * PERIOD) / tau)
        level = bit + (level - bit) * decay
        ends.append(level)
    after = time > START + 100 * PERIOD
    voltage[after] = level * np.exp(-(time[after] - START - 100 * PERIOD) / tau)
    ends = np.array(ends[8:])
    sent = bits[8:]
    step = ends[sent == 1].mean() - ends[sent == 0].mean()
    expected = 100 * (ends[sent == 1].min() - ends[sent == 0].max()) / step
    assert expected == pytest.approx(100 * (1 - 2 * decay) / step, rel=1e-3)

    result = eye(time, voltage, PERIOD, bits, START)
    assert result["latency"] == pytest.approx(PERIOD / 2, abs=1e-15)
    assert result["eye_pct"] == pytest.approx(expected, abs=0.01)
    assert result["errors"] == 0
    assert result["compared"] == 92


def test_eye_counts_flipped_bits_after_skip():
    bits = prbs7(100)
    time, voltage = nrz(levels_of(bits), latency=1.1 * PERIOD)
    sent = bits.copy()
    for position in (2, 30, 31, 70):
        sent[position] ^= 1
    result = eye(time, voltage, PERIOD, sent, START)
    assert result["errors"] == 3
    assert result["eye_pct"] < 0
    assert result["latency"] == pytest.approx(1.1 * PERIOD, abs=PERIOD / 64)


def test_eye_threshold_is_waveform_mean():
    bits = prbs7(100) | prbs7(100, state=0x35)
    assert bits.mean() > 0.7
    position = int(np.nonzero(bits[8:] == 1)[0][10]) + 8
    time, voltage = nrz(levels_of(bits, {position: 0.6}), latency=0.5 * PERIOD)
    result = eye(time, voltage, PERIOD, bits, START)
    assert result["errors"] == 1


def test_eye_polarity_is_given_not_found():
    bits = prbs7(100)
    time, voltage = nrz(levels_of(bits, {20: 0.8}), latency=1.0 * PERIOD)
    straight = eye(time, voltage, PERIOD, bits, START)
    inverted = eye(time, 1 - voltage, PERIOD, bits, START, polarity=-1)
    assert inverted["eye_pct"] == pytest.approx(straight["eye_pct"], abs=1e-6)
    assert inverted["latency"] == pytest.approx(straight["latency"], abs=1e-15)
    assert inverted["errors"] == 0
    wrong = eye(time, 1 - voltage, PERIOD, bits, START)
    assert wrong["eye_pct"] < 0
    assert wrong["errors"] > 10


def test_eye_compares_only_bits_inside_waveform():
    bits = prbs7(100)
    time, voltage = nrz(levels_of(bits), latency=1.0 * PERIOD)
    keep = time <= START + 1.0 * PERIOD + 60.5 * PERIOD
    result = eye(time[keep], voltage[keep], PERIOD, bits, START, skip_bits=10)
    assert result["compared"] == 50


def test_eye_needs_twenty_bits():
    bits = prbs7(28)
    time, voltage = nrz(levels_of(bits), latency=0.5 * PERIOD)
    assert eye(time, voltage, PERIOD, bits, START)["compared"] == 20
    time, voltage = nrz(levels_of(bits[:27]), latency=0.5 * PERIOD)
    with pytest.raises(ValueError, match="19 bits"):
        eye(time, voltage, PERIOD, bits[:27], START)


def test_eye_rejects_bad_waveforms():
    bits = prbs7(100)
    time, voltage = nrz(levels_of(bits), latency=0.5 * PERIOD)
    bad_voltage = voltage.copy()
    bad_voltage[500] = float("nan")
    bad_time = time.copy()
    bad_time[[100, 101]] = bad_time[[101, 100]]
    nan_time = time.copy()
    nan_time[300] = float("nan")
    cases = [
        (time, bad_voltage, PERIOD, bits, 1),
        (bad_time, voltage, PERIOD, bits, 1),
        (nan_time, voltage, PERIOD, bits, 1),
        (time[:-1], voltage, PERIOD, bits, 1),
        (time, voltage, -PERIOD, bits, 1),
        (time, voltage, PERIOD, bits * 2, 1),
        (time, voltage, PERIOD, np.ones(100, dtype=int), 1),
        (time, voltage, PERIOD, bits, 0),
    ]
    for case_time, case_voltage, period, case_bits, polarity in cases:
        with pytest.raises(ValueError):
            eye(case_time, case_voltage, period, case_bits, START, polarity=polarity)


# Phase margin

def test_phase_margin_of_one_pole():
    freq = np.logspace(3, 10, 701)
    gain = 100 / (1 + 1j * freq / 1e5)
    expected = 180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1)))
    assert phase_margin(freq, gain) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("dc_gain", [4.0, 20.0])
def test_phase_margin_of_three_equal_poles(dc_gain):
    freq = np.logspace(3, 10, 701)
    gain = dc_gain / (1 + 1j * freq / 1e5) ** 3
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(dc_gain ** (2 / 3) - 1)))
    assert phase_margin(freq, gain) == pytest.approx(expected, abs=0.05)


def test_phase_margin_of_positive_feedback_is_negative():
    freq = np.logspace(3, 10, 701)
    assert phase_margin(freq, -100 / (1 + 1j * freq / 1e5)) < 0
    assert phase_margin(freq, (-100 - 1e-9j) / (1 + 1j * freq / 1e5)) < 0


@pytest.mark.parametrize("phases, expected", [((-100.0, -150.0), 80.0), ((-150.0, -100.0), 30.0)])
def test_phase_margin_takes_first_crossing(phases, expected):
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = np.array([10.0, 1.0, 0.5, 2.0, 1.0, 0.1])
    phase = np.array([0.0, phases[0], phases[0], phases[1], phases[1], phases[1]])
    gain = magnitude * np.exp(1j * np.radians(phase))
    assert phase_margin(freq, gain) == pytest.approx(expected, abs=1e-9)


def test_phase_margin_interpolates_in_log_frequency():
    freq = np.array([1e3, 1e5, 1e6])
    gain = np.array([10.0, 10.0, 0.1]) * np.exp(1j * np.radians([0.0, -60.0, -120.0]))
    assert phase_margin(freq, gain) == pytest.approx(180 - 90.0, abs=1e-9)


def test_phase_margin_fails_without_crossing():
    freq = np.logspace(3, 10, 71)
    with pytest.raises(ValueError, match="does not fall"):
        phase_margin(freq, np.full(freq.size, 10.0 + 0j))
    with pytest.raises(ValueError, match="below 1"):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e5))
    with pytest.raises(ValueError):
        phase_margin(freq[:-1], 10 / (1 + 1j * freq / 1e5))


# Tian probe on ngspice loops

def run_deck(deck, folder):
    run = ROOT / "build" / "tests" / folder
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    result = subprocess.run([ngspice(), "-b", str(CASES / deck)], cwd=run, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    check_log(log)
    return run


def probe_runs(deck, folder):
    run = run_deck(deck, folder)
    arrays = []
    for name, plot in (("voltage_run.txt", "ac1"), ("current_run.txt", "ac2")):
        columns = [f"real({plot}.v(v))", f"imag({plot}.v(v))",
                   f"real({plot}.i(vprobe))", f"imag({plot}.i(vprobe))"]
        table = read_table(run / name, columns)
        arrays.append(table[columns[0]] + 1j * table[columns[1]])
        arrays.append(table[columns[2]] + 1j * table[columns[3]])
    assert np.array_equal(read_table(run / "voltage_run.txt", [])["frequency"],
                          read_table(run / "current_run.txt", [])["frequency"])
    return read_table(run / "voltage_run.txt", [])["frequency"], arrays


@pytest.fixture(scope="module")
def one_pole():
    return probe_runs("measure_tian_one_pole.sp", "measure_tian_one_pole")


@pytest.fixture(scope="module")
def three_poles():
    return probe_runs("measure_tian_three_poles.sp", "measure_tian_three_poles")


ONE_POLE_MARGIN = 180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1)))
THREE_POLE_MARGIN = 180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1)))


def matches(freq, probe, dc_gain, margin):
    try:
        gain = loop_gain_tian(*probe)
        measured = phase_margin(freq, gain)
    except ValueError:
        return False
    return abs(gain[0].real - dc_gain) <= 0.01 * dc_gain and abs(measured - margin) <= 1.0


def test_tian_one_pole_loop(one_pole):
    freq, (v1, i1, v2, i2) = one_pole
    gain = loop_gain_tian(v1, i1, v2, i2)
    assert abs(gain[0]) == pytest.approx(100, rel=0.01)
    assert gain[0].real > 0
    assert phase_margin(freq, gain) == pytest.approx(ONE_POLE_MARGIN, abs=0.5)
    assert 89 < ONE_POLE_MARGIN < 91


def test_tian_three_pole_loop(three_poles):
    freq, (v1, i1, v2, i2) = three_poles
    gain = loop_gain_tian(v1, i1, v2, i2)
    assert abs(gain[0]) == pytest.approx(4, rel=0.01)
    assert phase_margin(freq, gain) == pytest.approx(THREE_POLE_MARGIN, abs=1.0)


@pytest.mark.parametrize("loop, dc_gain, margin", [("one", 100, ONE_POLE_MARGIN), ("three", 4, THREE_POLE_MARGIN)])
def test_tian_known_answers_catch_slips(loop, dc_gain, margin, one_pole, three_poles):
    freq, (v1, i1, v2, i2) = one_pole if loop == "one" else three_poles
    assert matches(freq, (v1, i1, v2, i2), dc_gain, margin)
    slips = {
        "runs swapped": (v2, i2, v1, i1),
        "current sign in both runs": (v1, -i1, v2, -i2),
        "current sign in voltage run": (v1, -i1, v2, i2),
        "current sign in current run": (v1, i1, v2, -i2),
    }
    for slip, arguments in slips.items():
        assert not matches(freq, arguments, dc_gain, margin), slip


def test_tian_rejects_bad_arrays():
    good = np.ones(5, dtype=complex)
    with pytest.raises(ValueError):
        loop_gain_tian(good, good, good, good[:-1])
    bad = good.copy()
    bad[2] = complex("nan")
    with pytest.raises(ValueError):
        loop_gain_tian(good, bad, good, good)
    with pytest.raises(ValueError):
        loop_gain_tian([], [], [], [])
