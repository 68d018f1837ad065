from types import SimpleNamespace

import numpy as np
import pytest

from kotis import static

TEMPERATURE = np.arange(50.0, 121.0, 1.0)
PITCH = 0.002
TAPS = [np.full_like(TEMPERATURE, 0.42 + PITCH * tap) for tap in range(256)]


def sensor(level_95c, slope=-3.2e-3):
    return level_95c + slope * (TEMPERATURE - 95.0)


class Table:
    """Calibration taps at base + trim - 64 (+ fold_trim low); thresholds as the controller's scan order."""

    timing = SimpleNamespace(thresholds=(90, 100, 110, 60, 70, 80))

    def __init__(self, high=100, low=50):
        self.high, self.low = high, low

    def cal(self, mode, trim, fold_trim):
        if mode == "high":
            return self.high + trim - 64, 0
        return self.low + trim - 64 + fold_trim, 1

    def slot(self, threshold, trim, fold_trim):
        if threshold >= 90:
            return self.high + trim - 64 + round((95 - threshold) * 1.6), 0
        return self.low + trim - 64 + fold_trim + round((95 - threshold) * 1.6), 1


def test_trip_point_of_a_known_crossing():
    # the sensor at 0.62 V at 95 C falling 3.2 mV/C meets 0.6 V at 95 + 20/3.2 C
    assert static.trip_point(TEMPERATURE, sensor(0.62), np.full_like(TEMPERATURE, 0.6)) == pytest.approx(101.25)


def test_rising_sensor_has_no_trip():
    with pytest.raises(ValueError):
        static.trip_point(TEMPERATURE, sensor(0.62, slope=3.2e-3), np.full_like(TEMPERATURE, 0.6))


def test_tap_outside_the_sweep_has_no_trip():
    with pytest.raises(ValueError):
        static.trip_point(TEMPERATURE, sensor(0.62), np.full_like(TEMPERATURE, 0.9))


def test_level_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        static.level(TEMPERATURE, sensor(0.62), 130.0)


def test_search_finds_the_first_tap_above_the_sensor():
    # high segment at 0.6211 V: tap 101 (0.622 V) is the first above it, code 64 + 1
    # low segment at 0.5201 V: tap 51 (0.522 V) after the trim of +1, so fold_trim 0
    sweeps = {0: (TEMPERATURE, sensor(0.6211), TAPS), 1: (TEMPERATURE, sensor(0.5201), TAPS)}
    assert static.search(sweeps, Table()) == (65, 0, False)


def test_search_moves_with_the_sensor_level_in_both_fields():
    higher = {0: (TEMPERATURE, sensor(0.6251), TAPS), 1: (TEMPERATURE, sensor(0.5201), TAPS)}
    assert static.search(higher, Table()) == (67, -2, False)


def test_search_saturates_at_the_end_code():
    above = {0: (TEMPERATURE, sensor(0.95), TAPS), 1: (TEMPERATURE, sensor(0.5201), TAPS)}
    trim, _, saturated = static.search(above, Table())
    assert (trim, saturated) == (127, True)


def test_trip_points_follow_each_slot():
    sweeps = {0: (TEMPERATURE, sensor(0.6211), TAPS), 1: (TEMPERATURE, sensor(0.5201), TAPS)}
    trips = static.trip_points(sweeps, Table(), 65, 0)
    assert set(trips) == {60, 70, 80, 90, 100, 110}
    assert trips[110] == pytest.approx(110, abs=0.7)
    assert trips[60] == pytest.approx(60, abs=0.7)
    assert trips[60] < trips[70] < trips[80]
