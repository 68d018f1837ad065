import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from kotis import decks, trim
from kotis.waves import SimulationError

PITCH = 0.002


def tap_volts(tap):
    return 0.42 + PITCH * tap


class Table:
    """Calibration taps at base + trim - 64, plus fold_trim on the low one."""

    timing = SimpleNamespace(slot_cycles=(7, 5, 5, 7, 5, 5))

    def cal(self, mode, code, fold_trim):
        if mode == "high":
            return 100 + code - 64, 0
        return 50 + code - 64 + fold_trim, 1


class Replayer:
    """A comparator with an offset: hot when the tap lies above the sensor by more than offset_v."""

    def __init__(self, sense_high, sense_low, offset_v=0.0, held_error_v=0.0):
        self.sense = {0: sense_high, 1: sense_low}
        self.offset_v, self.held_error_v = offset_v, held_error_v
        self.replays, self.slots = 0, []

    def _hot(self, slot):
        tap, fold = slot
        return int(tap_volts(tap) - self.sense[fold] > self.offset_v)

    def decide(self, temperature, vdd, previous, slot, cycles):
        return self.decide_slots(temperature, vdd, previous, [slot], cycles)[0]

    def decide_slots(self, temperature, vdd, previous, slots, cycles):
        assert temperature == 95.0 and cycles == 5
        self.replays += 1
        self.slots.append([previous, *slots])
        return [self._hot(slot) for slot in slots]

    def levels(self, temperature, vdd, tap, taps):
        figures = {f"tap{string_tap}_v": tap_volts(string_tap) for string_tap in taps}
        figures.update(vtap_released_v=tap_volts(tap) + self.held_error_v, vtap_folded_v=tap_volts(tap),
                       vsense_released_v=self.sense[0], vsense_folded_v=self.sense[1])
        return figures


def test_aim_takes_the_first_tap_above_the_sensor():
    codes = list(range(128))
    tap_of = Table().cal.__get__(Table())
    assert trim.aim(codes, lambda code: tap_of("high", code, 0), tap_volts(101) + 0.0005, tap_volts) == 66
    assert trim.aim(codes, lambda code: tap_of("high", code, 0), tap_volts(101) - 0.0005, tap_volts) == 65
    assert trim.aim(codes, lambda code: tap_of("high", code, 0), 5.0, tap_volts) == 127


def test_a_good_aim_closes_each_field_in_one_replay_of_two_slots():
    replayer = Replayer(sense_high=tap_volts(100) + 0.0003, sense_low=tap_volts(47) + 0.0011)
    assert trim.search(replayer, Table(), 1.2) == (65, -3, False)
    assert replayer.replays == 2
    # code 64 then 65, each after a settled slot at 64
    assert replayer.slots[0] == [(100, 0), (100, 0), (101, 0)]


def test_the_low_field_is_aimed_after_the_trim():
    replayer = Replayer(sense_high=tap_volts(90) + 0.0003, sense_low=tap_volts(40) + 0.0003)
    code, fold_code, saturated = trim.search(replayer, Table(), 1.2)
    assert (code, saturated) == (55, False)
    assert Table().cal("low", code, fold_code)[0] == 41 and Table().cal("low", code, fold_code - 1)[0] == 40


def test_an_offset_the_aim_cannot_see_costs_more_replays_and_the_replays_decide():
    # 5 mV of offset: the aimed code reads cold and the search walks up to where the comparator turns
    replayer = Replayer(sense_high=tap_volts(100) + 0.0003, sense_low=tap_volts(47) + 0.0011, offset_v=0.005)
    code, fold_code, _ = trim.search(replayer, Table(), 1.2)
    assert tap_volts(Table().cal("high", code, 0)[0]) - replayer.sense[0] > 0.005
    assert tap_volts(Table().cal("high", code - 1, 0)[0]) - replayer.sense[0] <= 0.005
    assert replayer.replays > 2


def test_the_held_tap_offset_moves_the_aim():
    # the selected tap reads 3 pitches above its string node, so every tap is aimed 3 codes lower
    replayer = Replayer(sense_high=tap_volts(100) + 0.0003, sense_low=tap_volts(47) + 0.0011,
                        held_error_v=3 * PITCH)
    seen = []
    replayer.decide_slots = lambda temperature, vdd, previous, slots, cycles: seen.append(slots) or [0, 1]
    trim.search(replayer, Table(), 1.2)
    assert seen[0] == [(97, 0), (98, 0)]


def test_saturated_ends():
    assert trim.search(Replayer(sense_high=5.0, sense_low=5.0), Table(), 1.2)[2] is True
    assert trim.search(Replayer(sense_high=-5.0, sense_low=-5.0), Table(), 1.2)[:2] == (0, -8)


def test_level_reads_logic_and_refuses_a_midway_node():
    assert trim.level(1.19, 1.2, "x") == 1 and trim.level(0.01, 1.2, "x") == 0
    with pytest.raises(SimulationError):
        trim.level(0.6, 1.2, "x")


def strobe_edges(deck):
    words = re.search(r"(?m)^Vstrobe_source strobe_source 0 PWL\((.*)\)$", deck)[1].split()
    points = list(zip(map(float, words[::2]), map(float, words[1::2])))
    return [start for (_, volts), (start, before) in zip(points[1:], points) if volts > before]


def test_replay_of_two_slots_strobes_once_before_and_once_in_each_slot():
    deck = decks.slot_replay(Path("h"), Path("c"), 95, 1.2, 1.0, (100, 0), [(100, 0), (101, 0)], 5)
    rises = strobe_edges(deck)
    assert len(rises) == 3
    assert rises[1] - rises[0] == pytest.approx(5 * decks.PERIOD, abs=1e-12)
    assert rises[2] - rises[1] == pytest.approx(5 * decks.PERIOD, abs=1e-12)
    samples = [float(value) for value in re.findall(r"(?m)^\.meas tran decision\d_v find v\(decision\) at=(\S+)$", deck)]
    assert samples == pytest.approx([rise + decks.PERIOD / 2 - 0.5e-9 for rise in rises[1:]])
    # tap 100 is column 4 and tap 101 column 5; the move comes at the second slot's first edge
    col5 = re.search(r"(?m)^Vcol5_source col5_source 0 PWL\((.*)\)$", deck)[1].split()
    assert float(col5[1]) == 0 and float(col5[-1]) == 1.2
    assert float(col5[-2]) == pytest.approx(rises[1] + decks.PERIOD + decks.EDGE)


def test_replay_needs_a_slot():
    with pytest.raises(ValueError):
        decks.slot_replay(Path("h"), Path("c"), 95, 1.2, 1.0, (100, 0), [], 5)


def test_levels_deck_sweeps_the_fold_and_prints_the_asked_taps():
    deck = decks.static_levels(Path("h"), Path("c"), 1.2, 1.0, 100, [3, 250], 95)
    assert "dc Vfold_source 0 1.2 1.2" in deck
    assert re.search(r"(?m)^let vsense_folded_v = v\(xanalog.vsense\)\[1\]$", deck)
    assert re.search(r"(?m)^let tap250_v = v\(xanalog.xladder.tap250\)\[0\]$", deck)
    assert "tap4_v" not in deck
    with pytest.raises(ValueError):
        decks.static_levels(Path("h"), Path("c"), 1.2, 1.0, 100, [256], 95)
