import numpy as np
import pytest

from kotis.edges import crossing, level, mean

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
