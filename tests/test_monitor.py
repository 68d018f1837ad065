import numpy as np
import pytest

from kotis import decks, monitor, rtl

VDD = 1.2
TIME = np.arange(0, 3e-6, 0.5e-9)


def step(at, high=VDD):
    return np.clip((TIME - at) / 1e-9, 0, 1) * high


def wave(flag_bits, enable=300e-9, valid=2.4875e-6):
    found = {"x": TIME, "en": step(enable), "valid": step(valid)}
    # 10 uA from vref, 20 uA from vdd while enabled; currents into the sources are negative
    found["iref"] = -np.where(TIME > enable, 10e-6, 0.0)
    found["ivdd"] = -np.where(TIME > enable, 20e-6, 1e-6)
    for bit in range(6):
        found[f"flag{bit}"] = step(valid + 1e-9, VDD * flag_bits[bit])
    return found


def test_scan_time_current_and_flags():
    scan = monitor.measure(wave([1, 1, 0, 0, 0, 0]), VDD, 75)
    assert scan.scan_time == pytest.approx(2.1875e-6, abs=1e-9)
    assert scan.supply == pytest.approx(30e-6, rel=1e-3)
    assert scan.flags == [1, 1, 0, 0, 0, 0] and scan.errors == 0
    assert monitor.flag_word(scan.flags) == 3


def test_flag_order_is_not_swapped():
    scan = monitor.measure(wave([0, 0, 0, 0, 1, 1]), VDD, 75)
    assert scan.flags == [0, 0, 0, 0, 1, 1] and scan.errors == 4
    assert monitor.flag_word(scan.flags) == 48


def test_current_counts_both_rails_from_en_to_valid():
    shifted = wave([1, 1, 0, 0, 0, 0], enable=500e-9)
    shifted["ivdd"] = -np.where(TIME > 500e-9, 5e-6, 100e-6)
    assert monitor.measure(shifted, VDD, 75).supply == pytest.approx(15e-6, rel=1e-3)


def test_no_valid_fails():
    broken = wave([0] * 6)
    broken["valid"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        monitor.measure(broken, VDD, 75)


def test_a_flag_between_levels_fails():
    broken = wave([0] * 6)
    broken["flag3"] = np.full_like(TIME, VDD / 2)
    with pytest.raises(ValueError):
        monitor.measure(broken, VDD, 75)


def test_read_needs_every_column(tmp_path):
    rows = [" ".join(f"{t:.3e} 0" for _ in range(len(monitor.COLUMNS) - 1)) for t in TIME[:3]]
    (tmp_path / "whole.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(Exception, match="columns"):
        monitor.read(tmp_path, VDD, 75)


# TWO SCANS
TIMING = rtl.SlotTiming(thresholds=(90, 100, 110, 60, 70, 80), slot_cycles=(7, 5, 5, 7, 5, 5),
                        strobe_cycles=(15, 20, 25, 32, 37, 42), power_cycle=1, valid_cycle=43, scan_cycles=35)
PERIOD = decks.PERIOD
ENABLE = decks.FIRST_EDGE + 1.5 * PERIOD
STOP = ENABLE + (TIMING.valid_cycle + TIMING.scan_cycles + 1) * PERIOD
SPAN = np.arange(0, STOP, 0.25e-9)
LOADS = [decks.FIRST_EDGE + (TIMING.valid_cycle + 1 + scan * TIMING.scan_cycles) * PERIOD for scan in (0, 1)]


def ramp(at, high=VDD, rise=1e-9):
    return np.clip((SPAN - at) / rise, 0, 1) * high


def pulse(start, width, high=VDD):
    return ramp(start, high) - ramp(start + width, high)


def two_scans(first, second, flag_rise=1e-9):
    """Clock, strobes, valid and flags of two back-to-back scans; the outputs follow their clock edge by 2 ns, and
    the comparator's inputs carry a kick after every strobe that grows from strobe to strobe."""
    found = {"x": SPAN, "en": ramp(ENABLE)}
    found["clk"] = sum(pulse(decks.FIRST_EDGE + cycle * PERIOD, PERIOD / 2) for cycle in range(int(STOP / PERIOD) + 1))
    starts = [decks.FIRST_EDGE + (cycle + 1 + scan * TIMING.scan_cycles) * PERIOD + 1e-9
              for scan in (0, 1) for cycle in TIMING.strobe_cycles]
    found["strobe"] = sum(pulse(start, PERIOD / 2) for start in starts)
    found["valid"] = ramp(LOADS[0] + 2e-9)
    for bit in range(6):
        found[f"flag{bit}"] = (ramp(LOADS[0] + 2e-9, VDD * first[bit], flag_rise)
                               + ramp(LOADS[1] + 2e-9, VDD * (second[bit] - first[bit]), flag_rise))
    kicks = sum(pulse(start + 0.5e-9, 10e-9, 5e-3 * (index + 1)) for index, start in enumerate(starts))
    found["vsense"] = 0.65 + ramp(LOADS[0], 0.4e-3) + kicks
    found["vtap"] = 0.6 - ramp(LOADS[0], 0.2e-3) - kicks
    return found


def test_the_second_scan_is_read_after_its_own_load():
    scans = monitor.measure_scans(two_scans([0, 0, 0, 1, 1, 1], [1, 1, 0, 0, 0, 0]), VDD, 75, TIMING)
    assert scans.loads == pytest.approx((42.5 * PERIOD, 77.5 * PERIOD), abs=1e-9)
    assert scans.flags == ([0, 0, 0, 1, 1, 1], [1, 1, 0, 0, 0, 0])
    assert scans.errors == (5, 0)
    assert scans.valid_drops == 0


def test_slow_flags_are_read_after_they_settle():
    slow = two_scans([1, 1, 0, 0, 0, 0], [1, 1, 1, 0, 0, 0], flag_rise=0.4 * PERIOD)
    assert monitor.measure_scans(slow, VDD, 85, TIMING).flags[1] == [1, 1, 1, 0, 0, 0]


def test_first_slot_shifts_are_read_before_the_kick():
    scans = monitor.measure_scans(two_scans([0] * 6, [0] * 6), VDD, 25, TIMING)
    assert scans.vsense_shift == pytest.approx(0.4e-3, abs=1e-6)
    assert scans.vtap_shift == pytest.approx(-0.2e-3, abs=1e-6)


@pytest.mark.parametrize("depth, drops", [(1.0, 1), (0.4, 1), (0.2, 0)])
def test_a_valid_below_a_logic_high_is_a_drop(depth, drops):
    dipped = two_scans([0] * 6, [0] * 6)
    dipped["valid"] = dipped["valid"] - pulse(LOADS[0] + 10 * PERIOD, PERIOD, depth * VDD)
    assert monitor.measure_scans(dipped, VDD, 25, TIMING).valid_drops == drops


def test_a_valid_that_pulses_at_each_load_drops_twice():
    pulsed = two_scans([0] * 6, [0] * 6)
    pulsed["valid"] = sum(pulse(load + 2e-9, PERIOD) for load in LOADS)
    assert monitor.measure_scans(pulsed, VDD, 25, TIMING).valid_drops == 2


def test_a_valid_a_cycle_late_fails():
    late = two_scans([0] * 6, [0] * 6)
    late["valid"] = ramp(LOADS[0] + PERIOD + 2e-9)
    with pytest.raises(ValueError, match="away from the first flag load"):
        monitor.measure_scans(late, VDD, 25, TIMING)


def test_no_valid_fails_in_two_scans():
    broken = two_scans([0] * 6, [0] * 6)
    broken["valid"] = np.zeros_like(SPAN)
    with pytest.raises(ValueError):
        monitor.measure_scans(broken, VDD, 25, TIMING)


def test_a_missing_column_fails():
    broken = two_scans([0] * 6, [0] * 6)
    del broken["strobe"]
    with pytest.raises(ValueError, match="lacks strobe"):
        monitor.measure_scans(broken, VDD, 25, TIMING)


def test_a_run_without_the_second_load_fails():
    short = {name: values[SPAN < LOADS[1] - 2 * PERIOD] for name, values in two_scans([0] * 6, [0] * 6).items()}
    with pytest.raises(ValueError, match="fewer than two scans"):
        monitor.measure_scans(short, VDD, 25, TIMING)


def test_a_run_that_ends_before_the_second_read_fails():
    short = {name: values[SPAN < LOADS[1] + PERIOD / 4] for name, values in two_scans([0] * 6, [0] * 6).items()}
    with pytest.raises(ValueError, match="run ends"):
        monitor.measure_scans(short, VDD, 25, TIMING)


def test_another_scan_period_fails():
    doubled = rtl.SlotTiming(**{**TIMING.__dict__, "scan_cycles": 2 * TIMING.scan_cycles})
    with pytest.raises(ValueError, match="apart"):
        monitor.measure_scans(two_scans([0] * 6, [0] * 6), VDD, 25, doubled)


def test_a_second_scan_flag_between_levels_fails():
    broken = two_scans([0] * 6, [0] * 6)
    broken["flag4"] = broken["flag4"] + ramp(LOADS[1] + 2e-9, VDD / 2)
    with pytest.raises(ValueError, match="no logic level"):
        monitor.measure_scans(broken, VDD, 25, TIMING)


def test_read_scans_from_a_file(tmp_path):
    found = two_scans([1, 1, 0, 0, 0, 0], [1, 1, 1, 0, 0, 0])
    columns = [found.get(name, np.zeros_like(SPAN)) for name in monitor.SCANS_PROBES]
    rows = [" ".join(f"{SPAN[index]:.9e} {column[index]:.9e}" for column in columns) for index in range(0, len(SPAN), 2)]
    (tmp_path / "waves.txt").write_text("\n".join(rows) + "\n")
    scans = monitor.read_scans(tmp_path, VDD, 85, TIMING)
    assert scans.flags[1] == [1, 1, 1, 0, 0, 0] and scans.errors == (1, 0)
    assert scans.loads[1] == pytest.approx(77.5 * PERIOD, abs=1e-9)


def test_read_scans_needs_every_column(tmp_path):
    rows = [" ".join(f"{t:.3e} 0" for _ in range(len(monitor.SCANS_PROBES) - 1)) for t in SPAN[:3]]
    (tmp_path / "waves.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(Exception, match="columns"):
        monitor.read_scans(tmp_path, VDD, 25, TIMING)
