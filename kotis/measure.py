import numpy as np


def _window(temperature, volts, low, high):
    temperature, volts = np.asarray(temperature, float), np.asarray(volts, float)
    if temperature.shape != volts.shape or temperature.ndim != 1:
        raise ValueError("temperature and voltage must be vectors of one length")
    if np.any(~np.isfinite(volts)) or np.any(~np.isfinite(temperature)):
        raise ValueError("the sweep holds a value that is not a number")
    if np.any(np.diff(temperature) <= 0):
        raise ValueError("the temperature sweep must rise")
    inside = (temperature >= low - 1e-9) & (temperature <= high + 1e-9)
    if temperature[0] > low + 1e-9 or temperature[-1] < high - 1e-9 or inside.sum() < 3:
        raise ValueError(f"the sweep does not cover {low} to {high} C")
    return temperature[inside], volts[inside]


def slope_mv_per_c(temperature, volts, low, high):
    """Least-squares slope over [low, high], in mV/C, signed."""
    t, v = _window(temperature, volts, low, high)
    return float(np.polyfit(t, v, 1)[0] * 1e3)


def smallest_local_slope_mv_per_c(temperature, volts, low, high, step=5.0):
    """Smallest slope magnitude between points step apart over [low, high], in mV/C.

    A fitted slope can hide a flat end of a segment; this one cannot.
    """
    t, v = _window(temperature, volts, low, high)
    grid = np.arange(low, high + step / 2, step)
    if len(grid) < 2:
        raise ValueError("the window is shorter than one step")
    levels = np.interp(grid, t, v)
    return float(np.min(np.abs(np.diff(levels) / step)) * 1e3)


def mismatch_pct(first, second):
    """Difference of two slope magnitudes over the smaller, in percent."""
    first, second = abs(first), abs(second)
    if min(first, second) == 0:
        raise ValueError("a slope of zero has no mismatch")
    return float(abs(first - second) / min(first, second) * 100)
