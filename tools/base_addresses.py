import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kotis.design import CALIBRATION_C, LOW_THRESHOLDS_C, PITCH_V, TAP0_V, THRESHOLDS_C  # noqa: E402
from kotis.waves import read_wrdata  # noqa: E402

THRESHOLDS = {"released": tuple(sorted(set(THRESHOLDS_C) - set(LOW_THRESHOLDS_C))), "asserted": LOW_THRESHOLDS_C}


def bases(temperature, volts, thresholds):
    """(calibration base, {threshold: base}) for one fold state.

    The trim search stops on the first code that reads hot, so the calibration tap ends 0 to 1 pitch above the
    sensor; each offset from it is rounded half a pitch down to centre that error.
    """
    level = lambda celsius: float(np.interp(celsius, temperature, volts))
    calibration = int(round((level(CALIBRATION_C) - TAP0_V) / PITCH_V))
    found = {}
    for celsius in thresholds:
        offset = (level(celsius) - level(CALIBRATION_C)) / PITCH_V
        found[celsius] = calibration + int(round(offset - 0.5))
    return calibration, found


def main(folder):
    for state in ("released", "asserted"):
        wave = read_wrdata(folder / f"sensor_fold_{state}.txt", ["vsense", "iref"])
        calibration, found = bases(wave["x"], wave["vsense"], THRESHOLDS[state])
        print(f"fold {state}: calibration {calibration}, " + ", ".join(f"{c} C {b}" for c, b in found.items()))


if __name__ == "__main__":
    main(Path(sys.argv[1]))
