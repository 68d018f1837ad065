import numpy as np
import pytest

from kotis.measure import mismatch_pct, slope_mv_per_c, smallest_local_slope_mv_per_c

T = np.arange(-20.0, 121.0, 1.0)


def test_slope_of_a_line():
    volts = 0.9 - 3.2e-3 * (T + 20)
    assert slope_mv_per_c(T, volts, -20, 85) == pytest.approx(-3.2, abs=1e-9)


def test_slope_keeps_its_sign():
    assert slope_mv_per_c(T, 0.4 + 2e-3 * T, 85, 110) == pytest.approx(2.0, abs=1e-9)


def test_slope_uses_only_its_window():
    volts = np.where(T < 85, 0.9 - 1e-3 * T, 0.9 - 85e-3 - 4e-3 * (T - 85))
    assert slope_mv_per_c(T, volts, 85, 110) == pytest.approx(-4.0, abs=1e-9)


def test_local_slope_finds_a_flat_end_that_the_fit_hides():
    # 1.0 mV/C from -20 to 20 C, 3.2 mV/C above: the fit passes 2.0, the local slope does not
    volts = np.where(T < 20, 0.9 - 1e-3 * (T + 20), 0.86 - 3.2e-3 * (T - 20))
    assert abs(slope_mv_per_c(T, volts, -20, 85)) > 2.0
    assert smallest_local_slope_mv_per_c(T, volts, -20, 85) == pytest.approx(1.0, abs=1e-6)


def test_local_slope_in_both_orders():
    steep_first = np.where(T < 40, -3e-3 * T, -0.12 - 1.5e-3 * (T - 40))
    steep_last = np.where(T < 40, -1.5e-3 * T, -0.06 - 3e-3 * (T - 40))
    assert smallest_local_slope_mv_per_c(T, steep_first, -20, 110) == pytest.approx(1.5, abs=1e-6)
    assert smallest_local_slope_mv_per_c(T, steep_last, -20, 110) == pytest.approx(1.5, abs=1e-6)


def test_mismatch_over_the_smaller_in_both_orders():
    assert mismatch_pct(-3.0, -3.3) == pytest.approx(10.0)
    assert mismatch_pct(-3.3, -3.0) == pytest.approx(10.0)


@pytest.mark.parametrize("temperature, volts", [
    (T[::-1], T[::-1] * 1e-3),             # falling sweep
    (T, np.where(T == 50, np.nan, T)),     # a value that is not a number
    (np.arange(0.0, 80.0), np.arange(0.0, 80.0)),  # short of the window
    (T, T[:-1]),                           # unequal lengths
])
def test_garbled_sweeps_fail(temperature, volts):
    with pytest.raises(ValueError):
        slope_mv_per_c(temperature, volts, -20, 85)


def test_zero_slope_has_no_mismatch():
    with pytest.raises(ValueError):
        mismatch_pct(0.0, -3.0)
