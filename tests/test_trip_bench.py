import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

spec = importlib.util.spec_from_file_location("trip", Path(__file__).resolve().parents[1] / "benches/trip.py")
trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trip)

SLOPE_TAPS_PER_C = 1.6  # 3.2 mV/C over a 2 mV pitch


class Table:
    timing = SimpleNamespace(thresholds=(90, 100, 110, 60, 70, 80), slot_cycles=(7, 5, 5, 7, 5, 5))

    def slot(self, threshold, trim, fold_trim):
        low = threshold < 90
        return 200 - round(threshold * SLOPE_TAPS_PER_C) + trim - 64 + (fold_trim if low else 0), int(low)


class Replayer:
    """Static crossings on a sensor that falls 1.6 taps a degree, hotter for the low segment by a given offset."""

    def __init__(self, low_offset=0.0, slope=SLOPE_TAPS_PER_C):
        self.low_offset, self.slope = low_offset, slope

    def crossing(self, vdd, tap, fold, near):
        return (200 - tap) / self.slope + (self.low_offset if fold else 0.0)


def found(replayer, trim_code=64, fold_trim=0):
    table = Table()
    return {threshold: (None, replayer.crossing(1.2, *table.slot(threshold, trim_code, fold_trim), threshold))
            for threshold in table.timing.thresholds}


def test_one_lsb_moves_each_trip_by_a_pitch_over_the_slope():
    replayer = Replayer()
    steps = trip.trim_steps(replayer, Table(), 1.2, found(replayer), 64, 0)
    assert len(steps) == 9
    assert steps == pytest.approx([1 / SLOPE_TAPS_PER_C] * 9)


def test_a_flatter_sensor_gives_a_larger_step():
    replayer = Replayer(slope=0.8)
    assert max(trip.trim_steps(replayer, Table(), 1.2, found(replayer), 64, 0)) == pytest.approx(1.25)


def test_end_codes_step_inward():
    replayer = Replayer()
    steps = trip.trim_steps(replayer, Table(), 1.2, found(replayer, 127, 7), 127, 7)
    assert steps == pytest.approx([1 / SLOPE_TAPS_PER_C] * 9)


def test_a_missing_crossing_fails():
    replayer = Replayer()
    estimates = found(replayer)
    estimates[70] = (None, None)
    with pytest.raises(trip.SimulationError):
        trip.trim_steps(replayer, Table(), 1.2, estimates, 64, 0)
