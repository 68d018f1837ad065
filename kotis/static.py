import numpy as np

from .design import CALIBRATION_C
from .search import first_true


def level(temperature, volts, celsius):
    """A swept voltage at one temperature, linearly interpolated; the temperature must lie inside the sweep."""
    temperature = np.asarray(temperature, float)
    if not temperature[0] <= celsius <= temperature[-1]:
        raise ValueError(f"{celsius} C lies outside the sweep {temperature[0]} to {temperature[-1]} C")
    return float(np.interp(celsius, temperature, volts))


def trip_point(temperature, sense, tap):
    """Temperature at which the falling sensor output drops below a tap, from sweeps of both.

    Exactly one crossing from above to below is allowed; none or several raise.
    """
    temperature, margin = np.asarray(temperature, float), np.asarray(sense, float) - np.asarray(tap, float)
    if temperature.shape != margin.shape or len(temperature) < 2:
        raise ValueError("the sweeps must be vectors of one length")
    falls = np.flatnonzero((margin[:-1] > 0) & (margin[1:] <= 0))
    rises = np.flatnonzero((margin[:-1] <= 0) & (margin[1:] > 0))
    if len(falls) != 1 or len(rises):
        raise ValueError(f"the sensor crosses the tap {len(falls)} times downward and {len(rises)} times upward")
    index = falls[0]
    share = margin[index] / (margin[index] - margin[index + 1])
    return float(temperature[index] + share * (temperature[index + 1] - temperature[index]))


def search(sweeps, table):
    """Trim codes as the calibration mode finds them at 95 C, deciding each code by the static levels.

    sweeps maps a fold state (0 released, 1 asserted) to (temperature, sense, taps), with taps[k] the sweep of tap k.
    A code reads hot when its calibration tap lies above the sensor. Returns (trim, fold_trim, saturated).
    """
    def hot(mode, fold, code_of):
        temperature, sense, taps = sweeps[fold]
        below = level(temperature, sense, CALIBRATION_C)

        def decide(code):
            tap, fold_state = table.cal(mode, *code_of(code))
            if fold_state != fold:
                raise ValueError(f"calibration {mode} compares with the fold at {fold_state}")
            return level(temperature, taps[tap], CALIBRATION_C) > below
        return decide

    trim, trim_saturated = first_true(0, 127, hot("high", 0, lambda code: (code, 0)))
    fold_trim, fold_saturated = first_true(-8, 7, hot("low", 1, lambda code: (trim, code)))
    return trim, fold_trim, trim_saturated or fold_saturated


def trip_points(sweeps, table, trim, fold_trim):
    """{threshold: trip temperature} of every slot at these codes, from the static levels."""
    found = {}
    for threshold in table.timing.thresholds:
        tap, fold = table.slot(threshold, trim, fold_trim)
        temperature, sense, taps = sweeps[fold]
        found[threshold] = trip_point(temperature, sense, taps[tap])
    return found
