import os
from pathlib import Path

from . import decks, ngspice
from .search import first_true
from .waves import SimulationError, figure

CALIBRATION_C = 95.0


class Replayer:
    """Decides slots on the transistors, one ngspice run each, in a folder of its own."""

    def __init__(self, folder, vref):
        self.header, self.netlist = ngspice.corner_files()
        self.folder = Path(folder)
        self.vref = vref
        self.timer = ngspice.Timer()
        deck = decks.slot_replay(self.header, self.netlist, 27, 1.2, vref, (0, 0), (0, 0), 4)
        ngspice.check_defined([deck] + [(decks.ROOT / level).read_text() for level in decks.LEVELS],
                              self.netlist.read_text())

    def decide(self, temperature, vdd, previous, slot, cycles):
        """1 when the comparator reads hot (sensor below the tap) at the end of the slot."""
        deck = decks.slot_replay(self.header, self.netlist, temperature, vdd, self.vref, previous, slot, cycles)
        name = f"replay_{self.timer.runs:04d}"
        figures, _, cpu = ngspice.run(deck, self.folder, name)
        self.timer.add(cpu)
        volts = figure(figures, "decision_v")
        if volts > 0.7 * vdd:
            return 1
        if volts < 0.3 * vdd:
            return 0
        raise SimulationError(f"{name}: the decision is {volts:.3f} V, no logic level")


def search(replayer, table, vdd):
    """Trim codes as a tester finds them at 95 C through the calibration mode.

    trim: the first code at which the high calibration tap (fold released) reads hot; then fold_trim likewise against
    the low calibration tap (fold asserted). Each decision replays a calibration slot from a settled previous one.
    """
    cycles = table.timing.slot_cycles[1]

    def hot_high(code):
        tap = table.cal("high", code, 0)
        return replayer.decide(CALIBRATION_C, vdd, tap, tap, cycles)

    trim, trim_saturated = first_true(0, 127, hot_high)

    def hot_low(code):
        tap = table.cal("low", trim, code)
        return replayer.decide(CALIBRATION_C, vdd, tap, tap, cycles)

    fold_trim, fold_saturated = first_true(-8, 7, hot_low)
    return trim, fold_trim, trim_saturated or fold_saturated


def corner():
    """The corner's settings from the sign-off command's environment."""
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "temp", "vref", "vdd_nominal")}
    except KeyError as missing:
        raise SimulationError(f"${missing.args[0]} is not set; run this bench through signoff") from None
    except ValueError as garbled:
        raise SimulationError(f"a corner setting is not a number: {garbled}") from None
