import numpy as np
import pytest

from flurx.settling import mean_power, settle_time, step_settling
from flurx.wrdata import DataError

BAND = 5e-3


def approach(time, target, start, tau, delay=1e-9):
    """Held at `start` until `delay`, then exponentially to `target`."""
    decay = np.exp(-np.clip(time - delay, 0, None) / tau)
    return target + (start - target) * decay


def test_exponential_crossing_time():
    time = np.linspace(0, 40e-9, 8001)
    signal = approach(time, 0.8, 0.0, 2e-9)
    expected = 1e-9 + 2e-9 * np.log(0.8 / BAND)
    assert settle_time(time, signal, 0.8, BAND) == pytest.approx(expected, abs=2e-12)


def test_falling_node_and_overshoot():
    time = np.linspace(0, 40e-9, 8001)
    falling = approach(time, 0.2, 1.2, 1e-9)
    assert settle_time(time, falling, 0.2, BAND) == pytest.approx(1e-9 + 1e-9 * np.log(1.0 / BAND),
                                                                  abs=2e-12)
    # a late excursion out of the band sets the time, not the first entry
    bump = falling + np.where((time > 15e-9) & (time < 16e-9), 0.01, 0.0)
    assert settle_time(time, bump, 0.2, BAND) == pytest.approx(16e-9, abs=1e-11)


def test_never_outside_settles_at_start():
    time = np.linspace(0, 10e-9, 101)
    assert settle_time(time, np.full_like(time, 0.5), 0.501, BAND) == 0.0


def test_last_sample_outside_band_fails():
    time = np.linspace(0, 40e-9, 8001)
    slow = approach(time, 0.8, 0.0, 20e-9)
    with pytest.raises(DataError, match="not settled"):
        settle_time(time, slow, 0.8, BAND)


def test_settled_away_from_operating_point_fails():
    # flat at the end, but 20 mV from the operating point: a wrong state, not settled
    time = np.linspace(0, 40e-9, 8001)
    signal = approach(time, 0.78, 0.0, 1e-9)
    with pytest.raises(DataError, match="20 mV"):
        settle_time(time, signal, 0.8, BAND)


def test_power_from_the_last_window_only():
    time = np.linspace(0, 40e-9, 4001)
    current = np.where(time < 34e-9, -10e-3, -5e-3)
    assert mean_power(time, current, 1.2, 5e-9) == pytest.approx(6e-3, rel=1e-9)


def test_power_window_on_uneven_steps():
    time = np.concatenate((np.linspace(0, 30e-9, 7), np.linspace(31e-9, 40e-9, 10)))
    current = -1e-3 * (1 + time / 40e-9)
    # mean of a linear current over 35 to 40 ns is its value at 37.5 ns
    expected = 1.2 * 1e-3 * (1 + 37.5 / 40)
    assert mean_power(time, current, 1.2, 5e-9) == pytest.approx(expected, rel=1e-9)


def test_power_record_shorter_than_window():
    time = np.linspace(0, 4e-9, 11)
    with pytest.raises(DataError, match="shorter"):
        mean_power(time, -np.ones_like(time), 1.2, 5e-9)


# steps of the code-step bench

def two_steps(time, step, tau_up, tau_down, edges=(5e-9, 25e-9)):
    """Up by `step` at the first edge, back down at the second."""
    rising = approach(time, step, 0.0, tau_up, delay=edges[0])
    return np.where(time < edges[1], rising, approach(time, 0.0, step, tau_down, delay=edges[1]))


def test_step_sizes_and_times_in_order():
    time = np.linspace(0, 45e-9, 45001)
    signal = two_steps(time, 6e-3, 1e-9, 2e-9)
    (up, up_time), (down, down_time) = step_settling(time, signal, (5e-9, 25e-9), 45e-9, 1e-9, 0.1)
    assert up == pytest.approx(6e-3, rel=1e-3)
    assert down == pytest.approx(-6e-3, rel=1e-3)
    assert up_time == pytest.approx(1e-9 * np.log(10), rel=2e-3)
    assert down_time == pytest.approx(2e-9 * np.log(10), rel=2e-3)


def test_step_times_follow_their_edges_both_ways():
    time = np.linspace(0, 45e-9, 45001)
    signal = two_steps(time, -4e-3, 2e-9, 0.5e-9)
    (up, up_time), (down, down_time) = step_settling(time, signal, (5e-9, 25e-9), 45e-9, 1e-9, 0.1)
    assert up == pytest.approx(-4e-3, rel=1e-3)
    assert up_time == pytest.approx(2e-9 * np.log(10), rel=2e-3)
    assert down_time == pytest.approx(0.5e-9 * np.log(10), rel=2e-3)


def test_step_band_scales_with_fraction():
    time = np.linspace(0, 45e-9, 45001)
    signal = two_steps(time, 6e-3, 1e-9, 1e-9)
    (_, tenth), _ = step_settling(time, signal, (5e-9, 25e-9), 45e-9, 1e-9, 0.1)
    (_, hundredth), _ = step_settling(time, signal, (5e-9, 25e-9), 45e-9, 1e-9, 0.01)
    assert hundredth - tenth == pytest.approx(1e-9 * np.log(10), rel=2e-3)


def test_step_record_too_short_fails():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(DataError, match="does not hold"):
        step_settling(time, np.zeros_like(time), (5e-9, 25e-9), 45e-9, 1e-9, 0.1)


def test_step_unsettled_fails():
    time = np.linspace(0, 45e-9, 45001)
    signal = two_steps(time, 6e-3, 1e-9, 30e-9)
    with pytest.raises(DataError, match="not settled"):
        step_settling(time, signal, (5e-9, 25e-9), 45e-9, 1e-9, 0.01)
