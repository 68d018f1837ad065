import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("scan", Path(__file__).resolve().parents[1] / "benches/scan.py")
scan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scan)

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
    scan_time, supply, values, errors = scan.measure(wave([1, 1, 0, 0, 0, 0]), VDD, 75)
    assert scan_time == pytest.approx(2.1875e-6, abs=1e-9)
    assert supply == pytest.approx(30e-6, rel=1e-3)
    assert values == [1, 1, 0, 0, 0, 0] and errors == 0


def test_flag_order_is_not_swapped():
    _, _, values, errors = scan.measure(wave([0, 0, 0, 0, 1, 1]), VDD, 75)
    assert values == [0, 0, 0, 0, 1, 1] and errors == 4


def test_no_valid_fails():
    broken = wave([0] * 6)
    broken["valid"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        scan.measure(broken, VDD, 75)


def test_a_flag_between_levels_fails():
    broken = wave([0] * 6)
    broken["flag3"] = np.full_like(TIME, VDD / 2)
    with pytest.raises(ValueError):
        scan.measure(broken, VDD, 75)
