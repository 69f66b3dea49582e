import numpy as np
import pytest

from tia.measure import NotSettled, settling_time


def exponential(tau, start=1e-6, end=4e-6, final=0.6, step=0.1):
    time = np.linspace(0, end, 40001)
    value = final - step * np.exp(-np.clip(time - start, 0, None) / tau)
    return time, value


def test_exponential_settles_at_log_of_error_ratio():
    time, value = exponential(100e-9)
    expected = 100e-9 * np.log(0.1 / 2e-3)
    assert settling_time(time, value, 1e-6, 2e-3) == pytest.approx(expected, rel=0.01)


def test_falling_and_rising_settle_alike():
    time, rising = exponential(150e-9, step=0.1)
    _, falling = exponential(150e-9, step=-0.1)
    assert settling_time(time, rising, 1e-6, 2e-3) == pytest.approx(
        settling_time(time, falling, 1e-6, 2e-3), rel=1e-3)


@pytest.mark.parametrize("first, second", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_slower_of_two_outputs_is_longer(first, second):
    time, a = exponential(first)
    _, b = exponential(second)
    slow = max(first, second) * np.log(0.1 / 2e-3)
    worst = max(settling_time(time, a, 1e-6, 2e-3), settling_time(time, b, 1e-6, 2e-3))
    assert worst == pytest.approx(slow, rel=0.01)


def test_late_glitch_counts():
    time, value = exponential(50e-9)
    glitch = (time > 2.5e-6) & (time < 2.51e-6)
    value[glitch] += 5e-3
    assert settling_time(time, value, 1e-6, 2e-3) == pytest.approx(1.51e-6, abs=2e-9)


def test_already_settled_is_zero():
    time, value = exponential(1e-9)
    assert settling_time(time, value, 1.5e-6, 2e-3) == 0.0


def test_unsettled_waveform_fails():
    time, value = exponential(2e-6)
    with pytest.raises(ValueError, match="still moves"):
        settling_time(time, value, 1e-6, 2e-3)


@pytest.mark.parametrize("mutate", [
    lambda t, v: (t, np.where(t > 2e-6, np.nan, v)),
    lambda t, v: (t[::-1], v),
    lambda t, v: (t[:-1], v),
    lambda t, v: (t[:0], v[:0]),
])
def test_bad_data_fails(mutate):
    time, value = exponential(100e-9)
    time, value = mutate(time, value)
    with pytest.raises(ValueError):
        settling_time(time, value, 1e-6, 2e-3)


def slow_tail(end=4e-6, tail=3.5e-3, tau=13e-6):
    """A fast step that lands on a slow tail, as from a network that charges through the output."""
    time, value = exponential(100e-9, end=end)
    return time, value - tail * np.exp(-np.clip(time - 1e-6, 0, None) / tau)


def test_given_final_value_matches_the_tail_mean_when_settled():
    time, value = exponential(100e-9)
    assert settling_time(time, value, 1e-6, 2e-3, final=0.6) == pytest.approx(
        settling_time(time, value, 1e-6, 2e-3), rel=1e-3)


def test_slow_tail_is_hidden_by_the_record_end_and_seen_against_the_final_value():
    time, value = slow_tail(end=40e-6)
    # the tail crosses 2 mV at 13 us * ln(3.5 / 2) after the start
    expected = 13e-6 * np.log(3.5e-3 / 2e-3)
    assert settling_time(time, value, 1e-6, 2e-3, final=0.6) == pytest.approx(expected, rel=0.01)
    short_time, short_value = slow_tail(end=4e-6)
    assert settling_time(short_time, short_value, 1e-6, 2e-3) < 1e-6
    with pytest.raises(NotSettled, match="end of the record"):
        settling_time(short_time, short_value, 1e-6, 2e-3, final=0.6)


@pytest.mark.parametrize("first, second", [(0.6, 0.603), (0.603, 0.6)])
def test_final_value_is_the_one_given(first, second):
    time, value = exponential(100e-9, final=first)
    with pytest.raises(NotSettled):
        settling_time(time, value, 1e-6, 2e-3, final=second)


@pytest.mark.parametrize("final", [float("nan"), "garbled"])
def test_bad_final_value_fails(final):
    time, value = exponential(2e-6)
    with pytest.raises(ValueError):
        settling_time(time, value, 1e-6, 2e-3, final=final)
