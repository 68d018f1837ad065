import numpy as np

from .design import LOGIC_HIGH, LOGIC_LOW


def crossings(time, volts, level, rising=True, after=0.0):
    """Every time after `after` at which volts crosses level in the given direction, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or len(time) < 2:
        raise ValueError("time and voltage must be vectors of one length")
    over = (volts - level) if rising else (level - volts)
    hits = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0) & (time[1:] > after))
    shares = over[hits] / (over[hits] - over[hits + 1])
    return [float(value) for value in time[hits] + shares * (time[hits + 1] - time[hits])]


def crossing(time, volts, level, rising=True, after=0.0):
    """First time after `after` at which volts crosses level in the given direction, linearly interpolated."""
    found = crossings(time, volts, level, rising, after)
    if not found:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")
    return found[0]


def mean(time, values, start, stop):
    """Time average of values over [start, stop] (trapezoids)."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start} to {stop} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def level(time, volts, at, supply):
    """Logic value of a node at a time: 1 above 70% of supply, 0 below 30%; anything between raises."""
    value = float(np.interp(at, time, volts))
    if value > LOGIC_HIGH * supply:
        return 1
    if value < LOGIC_LOW * supply:
        return 0
    raise ValueError(f"{value:.3f} V at {at * 1e9:.1f} ns is no logic level on a {supply} V supply")


def settle_time(time, volts, start, stop, tolerance):
    """Time from start until volts last lies outside tolerance of its value at stop, and stays inside to stop.

    0 when it never leaves the band after start. The reference is the value at stop, the instant a decision is
    taken, so a signal still moving there reads as settled only as far as it has moved.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or len(time) < 2:
        raise ValueError("time and voltage must be vectors of one length")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start} to {stop} s lies outside the run")
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    final = float(np.interp(stop, time, volts))
    inside = (time > start) & (time < stop)
    outside = inside & (np.abs(volts - final) > tolerance)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= len(time):
        return float(stop - start)
    # where the waveform re-enters the band between the last sample outside and the next one
    edge = final + np.sign(volts[last] - final) * tolerance
    share = (volts[last] - edge) / (volts[last] - volts[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)
