import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("ladder", Path(__file__).resolve().parents[1] / "benches/ladder.py")
ladder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder)

TIME = np.arange(0, 1200.1e-9, 0.25e-9)
WINDOWS = [(start, start + 280e-9) for start in (0.0, 300e-9, 600e-9, 900e-9)]
KINDS = [True, False, True, False]


class Table:
    timing = SimpleNamespace(thresholds=(90, 100, 110, 60, 70, 80))

    def slot(self, threshold, trim, fold_trim):
        return {90: 109, 100: 94, 110: 78, 60: 110, 70: 93, 80: 76}[threshold], int(threshold < 90)


def steps(taus, size=0.05):
    """A wave that steps at each window's start and decays with the window's time constant."""
    wave = np.full_like(TIME, 0.6)
    for (start, _), tau in zip(WINDOWS, taus):
        after = TIME >= start
        wave[after] = 0.6 + size * np.exp(-(TIME[after] - start) / tau)
    return wave


def settle(tau, size=0.05):
    return tau * np.log(size / 0.3e-3) * 1e9


def test_slot_sequence_steps_down_in_plain_slots_and_up_in_fold_slots():
    slots, kinds = ladder.slot_sequence(Table())
    assert kinds == [True, False, False, True, False, False, True]
    taps = [tap for tap, _ in slots]
    assert [after - before for before, after in zip(taps, taps[1:])] == [-20, -20, 35, -20, -20, 35]
    assert [fold for _, fold in slots] == [0, 0, 0, 1, 1, 1, 0]


def test_settling_sorts_by_slot_kind_and_keeps_the_first_slot_apart():
    wave = {"x": TIME, "vtap": steps([30e-9, 10e-9, 20e-9, 5e-9]), "vsense": steps([25e-9, 5e-9, 8e-9, 12e-9])}
    found = ladder.settling(wave, WINDOWS, KINDS)
    assert found["startup_settle_ns"] == pytest.approx(settle(30e-9), rel=0.02)
    assert found["tap_settle_fold_ns"] == pytest.approx(settle(20e-9), rel=0.02)
    assert found["tap_settle_plain_ns"] == pytest.approx(settle(10e-9), rel=0.02)
    assert found["sense_settle_fold_ns"] == pytest.approx(settle(8e-9), rel=0.02)
    assert found["sense_settle_plain_ns"] == pytest.approx(settle(12e-9), rel=0.02)


def test_settling_takes_the_worst_slot_in_either_order():
    first = {"x": TIME, "vtap": steps([5e-9, 15e-9, 5e-9, 5e-9]), "vsense": steps([5e-9] * 4)}
    last = {"x": TIME, "vtap": steps([5e-9, 5e-9, 5e-9, 15e-9]), "vsense": steps([5e-9] * 4)}
    windows = WINDOWS
    kinds = [True, False, False, False]
    assert ladder.settling(first, windows, kinds)["tap_settle_plain_ns"] == pytest.approx(settle(15e-9), rel=0.02)
    assert ladder.settling(last, windows, kinds)["tap_settle_plain_ns"] == pytest.approx(settle(15e-9), rel=0.02)


def test_pitch_and_its_worst_step_in_both_orders():
    levels = {tap: 0.42 + 0.002 * tap for tap in (0, 1, 15, 16, 127, 128, 254, 255)}
    wide_low = {**levels, 1: levels[0] + 0.00203}
    wide_high = {**levels, 254: levels[255] - 0.00197}
    assert ladder.pitch(levels) == pytest.approx((0.002, 0.0), abs=1e-9)
    assert ladder.pitch(wide_low)[1] == pytest.approx(1.5, abs=1e-6)
    assert ladder.pitch(wide_high)[1] == pytest.approx(1.5, abs=1e-6)


def test_a_falling_ladder_fails():
    levels = {tap: 0.93 - 0.002 * tap for tap in (0, 1, 15, 16, 127, 128, 254, 255)}
    with pytest.raises(ValueError):
        ladder.pitch(levels)
