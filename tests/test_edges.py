import numpy as np
import pytest

from kotis.edges import crossing, crossings, level, mean, settle_time

TIME = np.linspace(0, 100e-9, 1001)
RAMP_UP = np.clip((TIME - 40e-9) / 10e-9, 0, 1) * 1.2
RAMP_DOWN = 1.2 - RAMP_UP


def test_rising_and_falling_crossings():
    assert crossing(TIME, RAMP_UP, 0.6) == pytest.approx(45e-9, abs=1e-12)
    assert crossing(TIME, RAMP_DOWN, 0.6, rising=False) == pytest.approx(45e-9, abs=1e-12)


def test_swapped_edge_is_not_found():
    with pytest.raises(ValueError):
        crossing(TIME, RAMP_DOWN, 0.6, rising=True)


def test_crossing_after_a_time():
    pulse = np.where((TIME > 20e-9) & (TIME < 30e-9), 1.2, 0.0) + RAMP_UP
    assert crossing(TIME, pulse, 0.6, after=35e-9) == pytest.approx(45e-9, abs=1e-12)


def test_every_crossing_of_a_pulse_train():
    train = sum(np.clip((TIME - start) / 1e-9, 0, 1) - np.clip((TIME - start - 10e-9) / 1e-9, 0, 1)
                for start in (20e-9, 50e-9, 80e-9)) * 1.2
    assert crossings(TIME, train, 0.6) == pytest.approx([20.5e-9, 50.5e-9, 80.5e-9], abs=1e-12)
    assert crossings(TIME, train, 0.6, rising=False, after=40e-9) == pytest.approx([60.5e-9, 90.5e-9], abs=1e-12)
    assert crossings(TIME, RAMP_UP, 0.6, rising=False) == []


def test_mean_of_a_known_current():
    current = np.where(TIME < 50e-9, 10e-6, 30e-6)
    assert mean(TIME, current, 0, 100e-9) == pytest.approx(20e-6, rel=1e-2)
    assert mean(TIME, current, 60e-9, 100e-9) == pytest.approx(30e-6, rel=1e-9)


def test_mean_outside_the_run_fails():
    with pytest.raises(ValueError):
        mean(TIME, RAMP_UP, 0, 200e-9)


def test_logic_levels():
    assert level(TIME, RAMP_UP, 80e-9, 1.2) == 1
    assert level(TIME, RAMP_UP, 10e-9, 1.2) == 0
    with pytest.raises(ValueError):
        level(TIME, RAMP_UP, 45e-9, 1.2)


# SETTLING

def decay(start, tau, step, final=0.5):
    return final + np.where(TIME < start, step, step * np.exp(-np.clip(TIME - start, 0, None) / tau))


def test_settle_time_of_an_exponential():
    # a 100 mV step decaying with 5 ns reaches 0.3 mV after 5 ns * ln(100 / 0.3)
    wave = decay(20e-9, 5e-9, 0.1)
    assert settle_time(TIME, wave, 20e-9, 100e-9, 0.3e-3) == pytest.approx(5e-9 * np.log(0.1 / 0.3e-3), rel=0.02)


def test_settle_time_is_the_same_for_either_sign():
    up, down = decay(20e-9, 5e-9, 0.1), decay(20e-9, 5e-9, -0.1)
    assert settle_time(TIME, up, 20e-9, 100e-9, 0.3e-3) == pytest.approx(settle_time(TIME, down, 20e-9, 100e-9, 0.3e-3))


def test_slower_decay_takes_longer():
    fast, slow = decay(20e-9, 5e-9, 0.1), decay(20e-9, 10e-9, 0.1)
    assert settle_time(TIME, slow, 20e-9, 100e-9, 0.3e-3) > 1.9 * settle_time(TIME, fast, 20e-9, 100e-9, 0.3e-3)


def test_a_flat_signal_settles_at_once():
    assert settle_time(TIME, np.full_like(TIME, 0.5), 20e-9, 100e-9, 0.3e-3) == 0.0


def test_a_signal_moving_at_stop_reads_the_whole_window():
    ramp = 0.5 + TIME * 1e6
    assert settle_time(TIME, ramp, 20e-9, 100e-9, 0.3e-3) == pytest.approx(80e-9 - 0.3e-3 / 1e6, rel=0.01)


def test_settle_window_outside_the_run_fails():
    with pytest.raises(ValueError):
        settle_time(TIME, RAMP_UP, 20e-9, 200e-9, 0.3e-3)
    with pytest.raises(ValueError):
        settle_time(TIME, RAMP_UP[:10], 20e-9, 90e-9, 0.3e-3)
