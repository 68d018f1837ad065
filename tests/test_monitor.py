import numpy as np
import pytest

from kotis import monitor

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
