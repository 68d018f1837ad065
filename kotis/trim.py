import operator
import os
from pathlib import Path

from . import decks, ngspice
from .design import CALIBRATION_C, LOGIC_HIGH, LOGIC_LOW
from .search import bisect_crossing, first_true_near, line_root
from .waves import SimulationError, figure

RESOLUTION_C = 0.2  # each trip point lies within 0.1 C of the returned midpoint
AIM_C = 0.1          # half-width of the first bracket: one resolution wide, so two replays close it


class Replayer:
    """Decides slots on the transistors, one ngspice run each, in a folder of its own."""

    def __init__(self, folder, vref, runner=ngspice.run):
        self.header, self.netlist = ngspice.corner_files()
        self.folder = Path(folder)
        self.vref = vref
        self.timer = ngspice.Timer()
        self.runner = runner
        deck = decks.slot_replay(self.header, self.netlist, 27, 1.2, vref, (0, 0), [(0, 0)], 4)
        ngspice.check_defined([deck, *((decks.ROOT / level).read_text() for level in decks.LEVELS)],
                              self.netlist.read_text())

    def _run(self, deck, name):
        figures, _, cpu = self.runner(deck, self.folder, name)
        self.timer.add(cpu)
        return figures

    def decide(self, temperature, vdd, previous, slot, cycles):
        """1 when the comparator reads hot (sensor below the tap) at the end of the slot."""
        return self.decide_slots(temperature, vdd, previous, [slot], cycles)[0]

    def decide_slots(self, temperature, vdd, previous, slots, cycles):
        """The decision of each slot, 1 for hot, the slots run one after the other in one replay."""
        deck = decks.slot_replay(self.header, self.netlist, temperature, vdd, self.vref, previous, slots, cycles)
        name = f"replay_{self.timer.runs:04d}"
        figures = self._run(deck, name)
        return [level(figure(figures, f"decision{index}_v"), vdd, f"{name}, slot {index}")
                for index in range(1, len(slots) + 1)]

    def levels(self, temperature, vdd, tap, taps):
        """figures of decks.static_levels: vtap and vsense in both fold states and the string at taps."""
        deck = decks.static_levels(self.header, self.netlist, vdd, self.vref, tap, sorted(set(taps)), temperature)
        return self._run(deck, f"levels_{self.timer.runs:04d}")

    def static(self, temperature, vdd, tap, fold):
        """(vtap, vsense) with the path held on one tap, from an operating point."""
        deck = decks.static_path(self.header, self.netlist, vdd, self.vref, tap, fold, temperature)
        figures = self._run(deck, f"static_{self.timer.runs:04d}")
        return figure(figures, "vtap_v"), figure(figures, "vsense_v")

    def crossing(self, vdd, tap, fold, near, span=2.0, reach=12.0):
        """Temperature at which the static path's tap rises above the sensor, from operating points span either
        side of near; None when the line through them crosses more than reach from near."""
        ends = [near - span, near + span]
        margins = [operator.sub(*self.static(celsius, vdd, tap, fold)) for celsius in ends]
        return line_root(ends, margins, near - reach, near + reach)


def level(volts, vdd, name):
    """1 or 0 from a logic node's voltage; a level between the thresholds fails."""
    if volts > LOGIC_HIGH * vdd:
        return 1
    if volts < LOGIC_LOW * vdd:
        return 0
    raise SimulationError(f"{name}: the decision is {volts:.3f} V, no logic level")


def aim(codes, tap_of, sense_v, tap_v):
    """The first code whose tap lies above the sensor's level, from static levels; tap_v maps a tap to its voltage.

    The last code when none does.
    """
    return next((code for code in codes if tap_v(tap_of(code)[0]) > sense_v), codes[-1])


def first_hot_code(replayer, cycles, vdd, codes, tap_of, guess):
    """The first code whose calibration slot reads hot, closed by replays from the aimed guess.

    The first replay decides guess - 1 and then guess in two slots, as a tester's next scan compares the next code.
    Where the aim was off, single replays walk from there.
    """
    seen = {}
    if codes[0] < guess:
        previous = tap_of(guess - 1)
        seen[guess - 1], seen[guess] = replayer.decide_slots(CALIBRATION_C, vdd, previous,
                                                              [previous, tap_of(guess)], cycles)

    def hot(code):
        slot = tap_of(code)
        return replayer.decide(CALIBRATION_C, vdd, slot, slot, cycles)

    return first_true_near(codes[0], codes[-1], guess, hot, known=seen)


def search(replayer, table, vdd):
    """Trim codes as a tester finds them at 95 C through the calibration mode.

    trim: the first code at which the high calibration tap (fold released) reads hot; then fold_trim likewise against
    the low calibration tap (fold asserted). One deck of operating points gives the sensor's level in both fold
    states and the string's taps, which aim each field; replays of the calibration slot decide the aimed code and
    the one below it, and the replays alone decide.
    """
    cycles = table.timing.slot_cycles[1]
    trims, fold_trims = list(range(128)), list(range(-8, 8))
    high = [table.cal("high", code, 0) for code in trims]
    low = [table.cal("low", code, fold) for code in trims for fold in fold_trims]
    held = high[len(high) // 2][0]
    levels = replayer.levels(CALIBRATION_C, vdd, held, [tap for tap, _ in high + low])
    offset = figure(levels, "vtap_released_v") - figure(levels, f"tap{held}_v")

    def tap_v(tap):
        return figure(levels, f"tap{tap}_v") + offset

    high_tap = lambda code: table.cal("high", code, 0)
    guess = aim(trims, high_tap, figure(levels, "vsense_released_v"), tap_v)
    trim, trim_saturated = first_hot_code(replayer, cycles, vdd, trims, high_tap, guess)

    low_tap = lambda code: table.cal("low", trim, code)
    guess = aim(fold_trims, low_tap, figure(levels, "vsense_folded_v"), tap_v)
    fold_trim, fold_saturated = first_hot_code(replayer, cycles, vdd, fold_trims, low_tap, guess)
    return trim, fold_trim, trim_saturated or fold_saturated


def corner():
    """The corner's settings from the sign-off command's environment."""
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "temp", "vref", "vdd_nominal")}
    except KeyError as missing:
        raise SimulationError(f"${missing.args[0]} is not set; run this bench through signoff") from None
    except ValueError as garbled:
        raise SimulationError(f"a corner setting is not a number: {garbled}") from None


def trip_points(replayer, table, vdd, trim_code, fold_trim):
    """Trip temperature of each slot at these codes, each decision replaying the slot after its predecessor.

    Operating points of the static path aim the first bracket and the replays alone decide; the bracket moves
    until they agree with it. Returns {threshold: (trip, static estimate)}.
    """
    order = table.timing.thresholds
    found = {}
    for index, threshold in enumerate(order):
        before = order[index - 1]  # slot 0 follows the last slot of the previous scan
        previous = table.slot(before, trim_code, fold_trim)
        slot = table.slot(threshold, trim_code, fold_trim)
        cycles = table.timing.slot_cycles[index]

        def hot(celsius):
            return replayer.decide(celsius, vdd, previous, slot, cycles)

        estimate = replayer.crossing(vdd, *slot, threshold)
        aim, width = (threshold, 3.0) if estimate is None else (estimate, AIM_C)
        found[threshold] = (bisect_crossing(hot, aim - width, aim + width, RESOLUTION_C), estimate)
    return found
